import shutil
from pathlib import Path

import pytest

from filpass import spice

CASES = Path(__file__).parent / "cases"


def test_output_files_found():
    text = "wrdata a.dat v(x)\n  write b.raw\nprint v(x)\nwrdata $name v(y)\n"
    assert spice.output_files(text) == ["a.dat", "b.raw"]


def test_stale_output_is_deleted_and_missing_output_fails(tmp_path):
    shutil.copy(CASES / "spice_stale_output.sp", tmp_path)
    (tmp_path / "never_written.dat").write_text("0 1\n")
    with pytest.raises(spice.SimulationError, match="never_written.dat"):
        spice.run(tmp_path / "spice_stale_output.sp", tmp_path, timeout=60)
    assert not (tmp_path / "never_written.dat").exists()
    assert (tmp_path / "written.dat").is_file()


def test_figures_keep_last_value():
    assert spice.figures("a = 1\nb = 2.5e-3 V\na = 3\n") == {"a": 3.0, "b": 2.5e-3}
