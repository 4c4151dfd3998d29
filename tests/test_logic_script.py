from pathlib import Path
import subprocess
import sys

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts/logic.py"


def run(arguments, tmp_path, path):
    environment = {"PATH": path, "SIGNOFF_DIR": str(tmp_path), "HOME": str(tmp_path)}
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def test_missing_simulator_fails(tmp_path):
    done = run(["--model", "model/fromb_model.sv"], tmp_path, str(tmp_path))
    assert done.returncode != 0
    assert "verilator is not on the PATH" in done.stderr
    assert "failures" not in done.stdout and "unknowns" not in done.stdout


def test_missing_model_fails(tmp_path):
    done = run(["--model", str(tmp_path / "nomodel.sv")], tmp_path, "/usr/local/bin:/usr/bin:/bin")
    assert done.returncode != 0
    assert "does not exist" in done.stderr
    assert "failures" not in done.stdout
