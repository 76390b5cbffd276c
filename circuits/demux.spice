.subckt demux d_e d_o e_e e_o ck_e ck_o rst w0 w1 w2 w3 w4 w5 w6 w7 err0 err1 clk200 vdd vss

* INPUT WIRING
xcde d_e vss cparasitic c=5f ; slicer to demux
xcdo d_o vss cparasitic c=5f ; slicer to demux
xcee e_e vss cparasitic c=5f ; slicer to demux
xceo e_o vss cparasitic c=5f ; slicer to demux
xccke ck_e vss cparasitic c=15f ; clock spine over 7 flip-flops
xccko ck_o vss cparasitic c=15f ; clock spine over 6 flip-flops

* EVEN DATA, 1:4 PLUS ONE
* The even chain is one stage longer than the odd chain because clk200 rises after ck_e and
* before the next ck_o edge, when the newest odd bit is still in the slicer latch.
xeven0 d_e ck_e de0 de0b vdd vss tspc_flipflop
xeven1 de0 ck_e de1 de1b vdd vss tspc_flipflop
xeven2 de1 ck_e de2 de2b vdd vss tspc_flipflop
xeven3 de2 ck_e de3 de3b vdd vss tspc_flipflop
xeven4 de3 ck_e de4 de4b vdd vss tspc_flipflop

* ODD DATA, 1:4
xodd0 d_o ck_o do0 do0b vdd vss tspc_flipflop
xodd1 do0 ck_o do1 do1b vdd vss tspc_flipflop
xodd2 do1 ck_o do2 do2b vdd vss tspc_flipflop
xodd3 do2 ck_o do3 do3b vdd vss tspc_flipflop

* ERROR BITS
* Only one error bit per phase and word is kept. The even one is taken from its first stage by
* clk200 one word early, the odd one from its second stage by the falling edge of clk200 half a
* word early, and each waits in its hold stage until the word register takes it with its data bits.
xevenerr0 e_e ck_e ee0 ee0b vdd vss tspc_flipflop
xevenerrhold ee0 clk200 eeh eehb vdd vss tspc_flipflop
xodderr0 e_o ck_o eo0 eo0b vdd vss tspc_flipflop
xodderr1 eo0 ck_o eo1 eo1b vdd vss tspc_flipflop
xodderrhold eo1 clk200b eoh eohb vdd vss tspc_flipflop

* CHAIN TO WORD REGISTER WIRING
xcde1 de1 vss cparasitic c=4f
xcde2 de2 vss cparasitic c=4f
xcde3 de3 vss cparasitic c=4f
xcde4 de4 vss cparasitic c=4f
xcdo0 do0 vss cparasitic c=4f
xcdo1 do1 vss cparasitic c=4f
xcdo2 do2 vss cparasitic c=4f
xcdo3 do3 vss cparasitic c=4f
xceeh eeh vss cparasitic c=4f
xceoh eoh vss cparasitic c=4f
xcee0 ee0 vss cparasitic c=4f ; to the hold stage

* WORD CLOCK
* The dividers are the only state that reset must set. Every other stage is refilled by the
* slicers within two words of the first clock edges.
xdivider ck_e rst div2 div4 vdd vss divider
xmclkan clk200b div4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; fan-out 3 into the second stage
xmclkap clk200b div4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; 2x n for equal edges
xmclkbn clk200 clk200b vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 ; about 55 fF of clock pins, wiring and port
xmclkbp clk200 clk200b vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=1 ; 2x n for equal edges
xcdiv4 div4 vss cparasitic c=3f
xcclk clk200 vss cparasitic c=15f ; clock spine over 11 flip-flops
xcclkout clk200 vss cparasitic c=10f ; route to the logic

* WORD REGISTER
* Even bits go to even positions, oldest first, each odd bit after its even neighbour.
xword0 de4 clk200 w0 w0b vdd vss tspc_flipflop
xword1 do3 clk200 w1 w1b vdd vss tspc_flipflop
xword2 de3 clk200 w2 w2b vdd vss tspc_flipflop
xword3 do2 clk200 w3 w3b vdd vss tspc_flipflop
xword4 de2 clk200 w4 w4b vdd vss tspc_flipflop
xword5 do1 clk200 w5 w5b vdd vss tspc_flipflop
xword6 de1 clk200 w6 w6b vdd vss tspc_flipflop
xword7 do0 clk200 w7 w7b vdd vss tspc_flipflop
xerr0 eeh clk200 err0 err0b vdd vss tspc_flipflop
xerr1 eoh clk200 err1 err1b vdd vss tspc_flipflop

* ROUTES TO THE LOGIC
xcw0 w0 vss cparasitic c=10f
xcw1 w1 vss cparasitic c=10f
xcw2 w2 vss cparasitic c=10f
xcw3 w3 vss cparasitic c=10f
xcw4 w4 vss cparasitic c=10f
xcw5 w5 vss cparasitic c=10f
xcw6 w6 vss cparasitic c=10f
xcw7 w7 vss cparasitic c=10f
xcerr0 err0 vss cparasitic c=10f
xcerr1 err1 vss cparasitic c=10f

.ends demux
