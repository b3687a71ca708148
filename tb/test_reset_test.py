import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import reset_test  # noqa: E402
from reset_test import ResetTestError  # noqa: E402

SCRIPT = Path(reset_test.__file__)
GOOD = "phase x unknown 2\nphase z unknown 0\nphase 0 unknown 1\nphase 1 unknown 0\nreset_test end\n"


def broken_copy(folder, old, new):
    text = reset_test.RTL.read_text()
    assert text.count(old) == 1
    path = folder / "trim_search.sv"
    path.write_text(text.replace(old, new))
    return path


# parsing
def test_parse_sums_phases():
    assert reset_test.parse(GOOD) == 3


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("phase z unknown 0\n", ""),
    GOOD.replace("reset_test end\n", ""),
    GOOD.replace("unknown 1", "unknown one"),
    GOOD + "phase x unknown 0\n",
])
def test_parse_rejects_incomplete_output(text):
    with pytest.raises(ResetTestError):
        reset_test.parse(text)


# simulation
def test_rtl_has_no_unknown_outputs():
    assert reset_test.run() == 0


def test_register_without_reset_is_seen(tmp_path):
    rtl = broken_copy(tmp_path, "      done <= 1'b0;\n    end else if (start) begin", "    end else if (start) begin")
    assert reset_test.run(rtl) > 0


def test_output_from_input_is_seen(tmp_path):
    rtl = broken_copy(tmp_path, "cp <= RESET_CP;", "cp <= cp_trim;")
    assert reset_test.run(rtl) > 0


def test_compile_failure_raises(tmp_path):
    rtl = broken_copy(tmp_path, "endmodule", "")
    with pytest.raises(ResetTestError):
        reset_test.run(rtl)


# command line
def test_command_prints_result():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, check=True)
    assert result.stdout == "unknown_outputs = 0\n"


def test_command_fails_without_iverilog(tmp_path):
    environment = {"PATH": str(tmp_path)}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert result.stdout == ""
