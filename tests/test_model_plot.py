import pytest

from plot_training import main, read_trace

TRACE = """# word level0_mv level1_mv level2_mv level3_mv threshold0_mv threshold1_mv threshold2_mv
0 -80.00 -35.00 35.00 80.00 -57.50 0.00 57.50
64 -120.25 -40.00 41.00 118.00 -80.00 0.50 79.50
128 -150.00 -50.00 50.00 150.00 -100.00 0.00 100.00
"""


def test_trace_is_plotted(tmp_path):
    (tmp_path / "trace.txt").write_text(TRACE)
    table = read_trace(tmp_path / "trace.txt")
    assert table.shape == (3, 8) and table[1, 1] == -120.25
    assert main([str(tmp_path / "trace.txt"), str(tmp_path / "plot.png"), "--title", "test"]) == 0
    assert (tmp_path / "plot.png").read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("text", ["", TRACE.replace("64 -120.25", "64"), TRACE.replace("128 ", "32 ")])
def test_bad_trace_fails(tmp_path, text):
    (tmp_path / "trace.txt").write_text(text)
    assert main([str(tmp_path / "trace.txt"), str(tmp_path / "plot.png"), "--title", "test"]) != 0
    assert not (tmp_path / "plot.png").exists()
