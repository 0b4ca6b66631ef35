import subprocess

from conftest import ROOT


def test_pairs_oldest_first_every_second_cycle(tmp_path):
    image = tmp_path / "gearbox_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "gearbox_tb",
                    str(ROOT / "rtl" / "fuspam_gearbox.sv"), str(ROOT / "tests" / "rtl" / "gearbox_tb.sv")],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    seen = {}
    for line in result.stdout.splitlines():
        if line.startswith("rx_word "):
            cycle, value = line[len("rx_word "):].split(" = ")
            seen[int(cycle)] = int(value, 16)

    # Word n is applied after negedge n and taken at the next rising edge, so a pair ending in word n
    # is valid at negedge n + 1. Enable is low for word 15 only, and the pairing restarts at word 16.
    assert sorted(seen) == [7, 9, 11, 13, 15, 18, 20, 22]
    for cycle, value in seen.items():
        older = value >> 16
        newer = value & 0xFFFF
        assert newer == older + 1
        assert newer == 0xA000 + cycle - 1
