"""Icarus smoke test of the calibration sequencer."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl" / "qdac_seq.sv"
BENCH = ROOT / "tests" / "rtl" / "qdac_seq_tb.sv"


def run_bench(bench, workdir, timeout=120):
    """Compile and run an Icarus testbench against qdac_seq, return its output."""
    bench = Path(bench)
    if not bench.is_file():
        raise FileNotFoundError(f"testbench not found: {bench}")
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in tools.items() if path is None]
    if missing:
        raise RuntimeError(f"not on PATH: {', '.join(missing)}")

    image = Path(workdir) / (bench.stem + ".vvp")
    compiled = subprocess.run(
        [tools["iverilog"], "-g2012", "-Wall", "-Wno-timescale",
         "-o", str(image), str(SEQUENCER), str(bench)],
        capture_output=True, text=True, timeout=timeout)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stderr}")

    # -n makes $stop end the run instead of waiting for input
    ran = subprocess.run([tools["vvp"], "-n", str(image)],
                         capture_output=True, text=True, timeout=timeout)
    if ran.returncode != 0:
        raise RuntimeError(f"vvp exited with {ran.returncode}:\n{ran.stdout}{ran.stderr}")
    return ran.stdout


def test_sequencer_bench(tmp_path):
    output = run_bench(BENCH, tmp_path)
    lines = output.splitlines()
    failures = [line for line in lines if line.startswith("FAIL")]
    assert not failures, "\n".join(failures)
    assert "PASS" in lines, f"bench did not finish:\n{output}"


def test_missing_bench_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_bench(tmp_path / "no_such_bench.sv", tmp_path)
