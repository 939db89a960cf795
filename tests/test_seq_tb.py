import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import seq_tb  # noqa: E402
import printed


def copy_tree(tmp_path):
    for part in ("benches/seq_tb.py", "tb/seq_tb.sv", "rtl/seq.sv"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, tmp_path / part)
    return tmp_path


def bench(root):
    env = {"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(root / "run")}
    return subprocess.run([sys.executable, str(root / "benches/seq_tb.py")], capture_output=True, text=True,
                          env=env, cwd=root)


def figures(stdout):
    return printed.figures(stdout, int)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_product_prints_both_sets_and_their_sums(tmp_path):
    done = bench(copy_tree(tmp_path))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"failures_default": 0, "unknown_outputs_default": 0,
                                    "failures_n_ready_20": 0, "unknown_outputs_n_ready_20": 0,
                                    "failures": 0, "unknown_outputs": 0}
    assert "[n_ready_20] seq_tb: N_BIAS 2, N_STATIC 8, N_READY 20" in done.stdout.splitlines()


def test_a_flop_that_en_does_not_clear_is_unknown(tmp_path):
    root = copy_tree(tmp_path)
    edit(root / "rtl/seq.sv", "            run     <= 1'b0;\n", "")
    got = figures(bench(root).stdout)
    assert got["unknown_outputs_default"] > 0 and got["unknown_outputs_n_ready_20"] > 0
    assert got["unknown_outputs"] == got["unknown_outputs_default"] + got["unknown_outputs_n_ready_20"]


def test_a_clear_on_ens_edge_alone_fails_the_reset_test(tmp_path):
    # The form before design review R44: with en low from time 0 there is no edge, and the flops stay x.
    root = copy_tree(tmp_path)
    edit(root / "rtl/seq.sv", "always_ff @(posedge clk or negedge clr_n)", "always_ff @(posedge clk or negedge en)")
    edit(root / "rtl/seq.sv", "if (!clr_n) begin", "if (!en) begin")
    assert figures(bench(root).stdout)["unknown_outputs_default"] > 0


def test_a_design_that_ignores_the_second_set_fails_it(tmp_path):
    root = copy_tree(tmp_path)
    edit(root / "rtl/seq.sv", "localparam int NCNT = NRUN + N_READY;", "localparam int NCNT = NRUN + 12;")
    got = figures(bench(root).stdout)
    assert got["failures_default"] == 0
    assert got["failures_n_ready_20"] > 0
    assert got["failures"] == got["failures_n_ready_20"]


def drop_rtl(root):
    (root / "rtl/seq.sv").unlink()


def break_rtl(root):
    rtl = root / "rtl/seq.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))


def no_bias_phase(root):
    edit(root / "rtl/seq.sv", "parameter int N_BIAS   = 2", "parameter int N_BIAS   = 0")


def count_twice(root):
    edit(root / "tb/seq_tb.sv", '$display("failures = %0d", failures);',
         '$display("failures = %0d", failures);\n        $display("failures = %0d", failures);')


def count_garbled(root):
    edit(root / "tb/seq_tb.sv", '$display("unknown_outputs = %0d", unknown_outputs);',
         '$display("unknown_outputs = none");')


@pytest.mark.parametrize("spoil", [drop_rtl, break_rtl, no_bias_phase, count_twice, count_garbled],
                         ids=["missing file", "compile error", "N_BIAS 0", "count twice", "count garbled"])
def test_no_build_or_no_single_count_gives_no_count(tmp_path, spoil):
    root = copy_tree(tmp_path)
    spoil(root)
    done = bench(root)
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_n_bias_0_stops_at_elaboration(tmp_path):
    root = copy_tree(tmp_path)
    no_bias_phase(root)
    assert "N_BIAS must be 1 or more" in bench(root).stderr


def test_early_stop_fails(tmp_path):
    root = copy_tree(tmp_path)
    edit(root / "tb/seq_tb.sv", "            directed();", "            $finish;")
    done = bench(root)
    assert done.returncode != 0


def test_design_parameters_known_answer_and_refusals():
    text = "    parameter int N_BIAS   = 3,\n    parameter int N_STATIC = 8,  // x\n    parameter int N_READY  = 20\n"
    assert seq_tb.design_parameters(text) == {"N_BIAS": 3, "N_STATIC": 8, "N_READY": 20}
    with pytest.raises(seq_tb.Failed):
        seq_tb.design_parameters(text.replace("N_READY", "N_RDY"))
    with pytest.raises(seq_tb.Failed):
        seq_tb.design_parameters(text + "    parameter int N_BIAS = 4\n")


def test_counts_and_delays_known_answer_and_refusals():
    out = ("seq_tb: duty 50 %: outputs rose 0.8120, 0.7000, -1.0000 ns after their clk edges\n"
           "seq_tb: duty 40 %: outputs rose 0.3000, 0.9000, 0.1000 ns after their clk edges\n"
           "failures = 3\nunknown_outputs = 0\nseq_tb: end\n")
    assert seq_tb.counts(out) == {"failures": 3, "unknown_outputs": 0}
    assert seq_tb.clk_to_out_ns(out) == pytest.approx(0.9)
    for spoilt in (out.replace("seq_tb: end\n", ""), out.replace("failures = 3\n", ""),
                   out + "failures = 0\n", out.replace("= 3", "= 3.5")):
        with pytest.raises(seq_tb.Failed):
            seq_tb.counts(spoilt)
    with pytest.raises(seq_tb.Failed):
        seq_tb.clk_to_out_ns("failures = 0\n")
