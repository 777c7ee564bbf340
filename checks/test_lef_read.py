"""Tests of the LEF read check"""

import importlib.util
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
SCRIPT = HERE / "lef_read.py"
CASES = ROOT / "tests" / "cases" / "lef"
VIEWS = ROOT / "build" / "views"
TECH_IN_KIT = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")

# A stand-in for openroad that prints what openroad prints for six_layers.lef, then ends as told
STUB = """#!/bin/sh
echo "[INFO ODB-0227] LEF file: $LEF_READ_TECH, created 19 layers, 70 vias"
echo "[INFO ODB-0227] LEF file: $LEF_READ_0, created 1 library cells"
echo "lef_read-tcl: masters 0 1 six_layers"
{finished}
{ending}
"""


@pytest.fixture(scope="session")
def tech():
    path = Path(os.environ.get("PDK_ROOT", "")) / TECH_IN_KIT
    if not path.is_file():
        pytest.fail(f"PDK_ROOT must hold {TECH_IN_KIT}")
    return path


def built(cell):
    path = VIEWS / f"{cell}.lef"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; make all builds it")
    return path


def run(*paths, environment=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *[str(path) for path in paths]],
                            capture_output=True, text=True, env=environment)
    print(result.stdout + result.stderr)
    return result


def passed(result):
    return result.returncode == 0 and result.stdout.rstrip().endswith("lef_read: pass")


def failed(result):
    return result.returncode == 1 and "lef_read: fail" in result.stdout


# Built and hand-written cells

def test_catalogue_cell_passes(tech):
    result = run(tech, built("hvn_w2_l1_f1"))
    assert passed(result)
    assert "sg13g2_tech.lef: read, 19 layers, 70 vias" in result.stdout
    assert "hvn_w2_l1_f1.lef: read, 1 macro (hvn_w2_l1_f1)" in result.stdout


def test_column_and_slice_pass_in_one_run(tech):
    result = run(tech, built("tiq_column_ring"), built("tiq_slice1"))
    assert passed(result)
    assert "tiq_column_ring.lef: read, 1 macro (tiq_column_ring)" in result.stdout
    assert "tiq_slice1.lef: read, 1 macro (tiq_slice1)" in result.stdout


def test_bank_metals_pass(tech):
    result = run(tech, CASES / "six_layers.lef")
    assert passed(result)
    assert "six_layers.lef: read, 1 macro (six_layers)" in result.stdout


# Faulty LEFs

def test_unknown_layer_fails_naming_the_warning(tech):
    result = run(tech, CASES / "unknown_layer.lef")
    assert failed(result)
    assert "openroad: [WARNING ODB-0176] error: undefined layer (Metal6) referenced" in result.stdout


def test_garbled_lef_fails_and_stops_the_read(tech):
    result = run(tech, CASES / "garbled.lef", built("hvn_w2_l1_f1"))
    assert failed(result)
    assert "Lef parser has encountered an error" in result.stdout
    assert "[ERROR ODB-0292] LEF data from" in result.stdout
    assert "openroad exited with status 1" in result.stdout
    assert "hvn_w2_l1_f1.lef: not read" in result.stdout


def test_missing_lef_fails(tech, tmp_path):
    result = run(tech, tmp_path / "absent.lef")
    assert failed(result)
    assert "[ERROR ORD-0001]" in result.stdout
    assert "absent.lef: not read" in result.stdout


def test_missing_tech_lef_fails(tmp_path):
    result = run(tmp_path / "nokit_tech.lef", built("hvn_w2_l1_f1"))
    assert failed(result)
    assert "nokit_tech.lef: not read" in result.stdout


def test_other_macro_name_fails(tech, tmp_path):
    renamed = tmp_path / "hvn_w2_l1_f2.lef"
    renamed.write_text(built("hvn_w2_l1_f1").read_text())
    result = run(tech, renamed)
    assert failed(result)
    assert "hvn_w2_l1_f2.lef: macros hvn_w2_l1_f1, expected hvn_w2_l1_f2" in result.stdout


def test_no_macro_fails(tech):
    result = run(tech, CASES / "no_macro.lef")
    assert failed(result)
    assert "no_macro.lef: openroad created 0 library cells, expected 1" in result.stdout


def test_second_macro_fails(tech, tmp_path):
    text = built("hvn_w2_l1_f1").read_text()
    macro = text[text.index("MACRO "):text.index("END LIBRARY")]
    doubled = tmp_path / "hvn_w2_l1_f1.lef"
    doubled.write_text(text.replace("END LIBRARY", macro.replace("hvn_w2_l1_f1", "hvn_spare") + "END LIBRARY"))
    result = run(tech, doubled)
    assert failed(result)
    assert "hvn_w2_l1_f1.lef: openroad created 2 library cells, expected 1" in result.stdout
    assert "macros hvn_w2_l1_f1 hvn_spare, expected hvn_w2_l1_f1" in result.stdout


# Failures of openroad

def test_openroad_missing_from_path_fails(tech, tmp_path):
    result = run(tech, CASES / "six_layers.lef", environment=dict(os.environ, PATH=str(tmp_path)))
    assert failed(result)
    assert "lef_read: openroad is not on PATH" in result.stdout


@pytest.fixture
def stubbed(tech, tmp_path, monkeypatch, capsys):
    """Run the check in this process on six_layers.lef with a stand-in openroad first on PATH."""
    specification = importlib.util.spec_from_file_location("lef_read", SCRIPT)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def check(text):
        stub = folder / "openroad"
        stub.write_text(text)
        stub.chmod(0o755)
        status = module.main([str(tech), str(CASES / "six_layers.lef")])
        output = capsys.readouterr().out
        print(output)
        return status, output

    check.module = module
    return check


def transcript(finished=True, ending="exit 0"):
    return STUB.format(finished='echo "lef_read-tcl: finished"' if finished else "", ending=ending)


def test_stub_transcript_passes(stubbed):
    status, output = stubbed(transcript())
    assert status == 0
    assert output.rstrip().endswith("lef_read: pass")


def test_crash_after_a_full_transcript_fails(stubbed):
    status, output = stubbed(transcript(ending="kill -SEGV $$"))
    assert status == 1
    assert "openroad was killed by SIGSEGV" in output


def test_error_status_after_a_full_transcript_fails(stubbed):
    status, output = stubbed(transcript(ending="exit 3"))
    assert status == 1
    assert "openroad exited with status 3" in output


def test_unfinished_script_fails(stubbed):
    status, output = stubbed(transcript(finished=False))
    assert status == 1
    assert "openroad stopped before the end of its script" in output


def test_silent_openroad_fails(stubbed):
    status, output = stubbed("#!/bin/sh\nexit 0\n")
    assert status == 1
    assert "openroad printed nothing" in output
    assert "six_layers.lef: not read" in output


def test_time_out_fails(stubbed, monkeypatch):
    monkeypatch.setattr(stubbed.module, "TIMEOUT_SECONDS", 1)
    started = time.monotonic()
    status, output = stubbed(transcript(ending="exec sleep 30"))
    assert status == 1
    assert "lef_read: openroad timed out after 1 s" in output
    assert time.monotonic() - started < 10
