* Termination calibration: the logic's search on the transistor replica against rext

.include @HEADER@
.include @CELLS@

* SUPPLIES
vdd vdd 0 {vdd}
vtt vtt 0 @VTT@ ; the allpass's own vtt at this corner, held by the bench

* STROBES
* Three strobes as the logic sends them, 10 ns high and 20 ns apart. Each search step starts from the
* operating point at its code, which stands for the logic's settling time.
vstrobe strobe 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 32n 0 32.1n {vdd} 42n {vdd} 42.1n 0
+ 62n 0 62.1n {vdd} 72n {vdd} 72.1n 0)
rstrobe strobe cal_clk 1k ; logic output

* REPLICA, REXT PAD AND LOGIC INPUT
xreplica vtt t0 t1 t2 t3 t4 rext cal_clk cal_out vdd 0 term_replica
xpad rext vdd 0 pad_esd
rext rext 0 @REXT@ ; bench reference resistor
xlogic_up sync cal_out vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ; synchroniser input of the logic
xlogic_down sync cal_out 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
xroute cal_out 0 cparasitic c=20f ; route to the logic
vcode0 t0 0 dc 0
vcode1 t1 0 dc 0
vcode2 t2 0 dc 0
vcode3 t3 0 dc 0
vcode4 t4 0 dc {vdd}

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
let term_replica_power_mw = -i(vdd)*v(vdd)*1e3
print term_replica_power_mw

* SEARCH
* term_cal: trial code 16, keep each trial bit while the replica is above rext/10, then one check at the
* result that flags a reference outside the trim range and returns to code 16.
set term = 16
set result = 0
set kept = 0
foreach step 5 4 3 2 1 0
  let code = $term

  * The final check lands on the result code, which was tried and kept before unless it is 0. Every step
  * starts from the operating point at its code, so that code's strobes are reused instead of run again.
  let reuse = ($step eq 0)*$kept
  if reuse
    let first = $kept_first
    let second = $kept_second
    let third = $kept_third
  else
    let rest = code
    let bit = floor(rest/16)
    let level = bit*$supply
    alter vcode4 dc = $&level
    let rest = rest-bit*16
    let bit = floor(rest/8)
    let level = bit*$supply
    alter vcode3 dc = $&level
    let rest = rest-bit*8
    let bit = floor(rest/4)
    let level = bit*$supply
    alter vcode2 dc = $&level
    let rest = rest-bit*4
    let bit = floor(rest/2)
    let level = bit*$supply
    alter vcode1 dc = $&level
    let rest = rest-bit*2
    let bit = floor(rest/1)
    let level = bit*$supply
    alter vcode0 dc = $&level
    tran 0.05n 72n
    let first = vecmax(v(cal_out)*(time gt 10.5n)*(time lt 11.5n))
    let second = vecmax(v(cal_out)*(time gt 40.5n)*(time lt 41.5n))
    let third = vecmax(v(cal_out)*(time gt 70.5n)*(time lt 71.5n))
  end
  echo cal_step_$step = $term $&first $&second $&third
  let votes = (first gt $supply/2)+(second gt $supply/2)+(third gt $supply/2)
  let decision = votes gt 1.5
  let code = $term
  let result = $result
  if decision
    let result = code
    set kept = 1
    set kept_first = "$&first"
    set kept_second = "$&second"
    set kept_third = "$&third"
  end
  let power = $step
  if power gt 1
    let trial = code*decision+result*(1-decision)+2^(power-2)
  else
    let trial = code*decision+result*(1-decision)
  end
  if power eq 0
    let trial = code
    let pinned_top = (code eq 31)*decision
    let pinned_bottom = (code eq 0)*(1-decision)
    echo cal_pinned = $&pinned_top $&pinned_bottom
    if pinned_top+pinned_bottom gt 0
      let trial = 16
    end
  end
  set term = "$&trial"
  set result = "$&result"
end
echo cal_final = $term
.endc

.end
