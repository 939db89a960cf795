"""The seq_tb command bench on a copy of its sources: it passes on the product and refuses a missing
file, a compile error and a bench that stops early (never a zero)."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def copy_tree(tmp_path):
    for part in ("benches/seq_tb.py", "tb/seq_tb.sv", "rtl/seq.sv"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, tmp_path / part)
    return tmp_path


def bench(root):
    env = {"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(root / "run")}
    return subprocess.run([sys.executable, str(root / "benches/seq_tb.py")], capture_output=True, text=True,
                          env=env, cwd=root)


def test_product_prints_both_counts(tmp_path):
    done = bench(copy_tree(tmp_path))
    assert done.returncode == 0, done.stderr
    assert "failures = 0" in done.stdout.splitlines()
    assert "unknown_outputs = 0" in done.stdout.splitlines()


def drop_rtl(root):
    (root / "rtl/seq.sv").unlink()


def break_rtl(root):
    rtl = root / "rtl/seq.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))


@pytest.mark.parametrize("spoil", [drop_rtl, break_rtl], ids=["missing file", "compile error"])
def test_no_build_gives_no_count(tmp_path, spoil):
    root = copy_tree(tmp_path)
    spoil(root)
    done = bench(root)
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_early_stop_fails(tmp_path):
    root = copy_tree(tmp_path)
    tb = root / "tb/seq_tb.sv"
    text = tb.read_text()
    assert 'directed();' in text
    tb.write_text(text.replace("            directed();", "            $finish;", 1))
    done = bench(root)
    assert done.returncode != 0
