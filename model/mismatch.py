#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

SLICERS = ("e0", "e1", "e2", "o0", "o1", "o2", "err")
FIRST_SEED = 11
DAC_CODES = 128
MISMATCH_LIBRARIES = ("cornerMOSlv", "cornerMOShv", "cornerRES", "cornerCAP", "cornerHBT")
ERROR_PATTERNS = (r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)", r"(?m)^\s*error:", r"Timestep too small",
                  r"simulation\(s\) aborted", r"(?i)no convergence", r"no such command", r"(?m)^Undefined parameter",
                  r"Unable to open input file", r"(?m)^Too (few|many) parameters for subcircuit")

# Trip points are bisected at these codes: the middle first, then both ends relative to it.
# Each entry is (code, steps, half window in V as a fraction of the DAC step from code 64 plus a floor).
TRIPS = ((64, 8, 0.0, 0.1), (0, 9, 0.3, 0.02), (127, 9, 0.3, 0.02))


# DECK

def mismatch_header(text, seed):
    """The corner's header with each device library's mismatch section and a fixed seed."""
    lines = []
    switched = set()
    seeded = False
    for line in text.splitlines():
        match = re.match(r"^\.lib\s+(\S+)\s+(\w+)\s*$", line, re.IGNORECASE)
        if match:
            library = Path(match.group(1)).stem
            if library in MISMATCH_LIBRARIES:
                if not match.group(2).endswith("_mismatch"):
                    line = f".lib {match.group(1)} {match.group(2)}_mismatch"
                switched.add(library)
        if re.match(r"^\.option\b.*\bseed=\d+", line, re.IGNORECASE):
            line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
            seeded = True
        lines.append(line)
    if "cornerMOSlv" not in switched:
        raise ValueError("the header has no cornerMOSlv section, so mismatch cannot be switched on")
    if not seeded:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def code_bits():
    lines = []
    for bit in range(6, -1, -1):
        weight = 1 << bit
        lines.append(f"bcode{bit} code{bit}_drive 0 v = {{vdd}}*(floor((v(code_value) + 0.5)/{weight})"
                     f" - 2*floor((v(code_value) + 0.5)/{2 * weight}))")
    lines += [f"rcode{bit} code{bit}_drive code{bit} 1k" for bit in range(6, -1, -1)]
    return "\n".join(lines)


def bisection(code, steps, fraction, floor):
    if code == 64:
        centre = "dac[64]"
        half = f"{floor}"
    else:
        centre = f"trip64 + 1.03*(dac[{code}] - dac[64])"
        half = f"{fraction}*abs(dac[{code}] - dac[64]) + {floor}"
    return f"""alter vsweep dc = {code}
let low = {centre} - ({half})
let high = {centre} + ({half})
let moved_low = 0
let moved_high = 0
let step = 0
while step lt {steps}
  let middle = (low + high)/2
  let level = common + middle/2
  alter vinp dc = $&level
  let level = common - middle/2
  alter vinn dc = $&level
  tran 10p 0.4n
  set result = $curplot
  setplot const
  let decision = {{$result}}.v(outp)[length({{$result}}.time) - 1] - {{$result}}.v(outn)[length({{$result}}.time) - 1]
  destroy $result
  if decision gt 0
    let high = middle
    let moved_high = 1
  else
    let low = middle
    let moved_low = 1
  end
  let step = step + 1
end
let trip{code} = (low + high)/2
let bracketed = bracketed*moved_low*moved_high
"""


def deck(slicer, seed, header, netlist, curve):
    """One DAC and one slicer with their own mismatch. It prints the slicer's offset at mid trim and
    writes the DAC curve referred to the slicer input with that offset taken out."""
    trips = "".join(bisection(*trip) for trip in TRIPS)
    return f"""* fuspam mismatch sample of slicer {slicer}, seed {seed}
.include "{header}"
.include "{netlist}"

* SUPPLY AND CODES
vsupply vdd 0 {{vdd}}
vground vss 0 0
vsweep code_value 0 0
{code_bits()}

* SLICER INPUTS, CLOCK AND TRIM
* Inputs at the same common mode and source resistance as the shared DAC curve deck
vinp inp_drive 0 {{0.708*vdd}}
vinn inn_drive 0 {{0.708*vdd}}
rinp inp_drive inp 350
rinn inn_drive inn 350
vclock clock_drive 0 pulse(0 {{vdd}} 0.1n 40p 40p 460p 1n)
rclock clock_drive clk 50
vtrim_high trim_high 0 {{vdd}}
rtrim5 trim_high trim5 1k
rtrim4 vss trim4 1k
rtrim3 vss trim3 1k
rtrim2 vss trim2 1k
rtrim1 vss trim1 1k
rtrim0 vss trim0 1k

* DEVICES UNDER TEST
xdac code6 code5 code4 code3 code2 code1 code0 thp thn vdd vss threshold_dac
xslicer inp inn thp thn clk outp outn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss strongarm
xlatch outn outp q qb vdd vss sr_latch

.option klu

.control
set num_threads=1
option noinit

* CODE SWEEP
dc vsweep 0 127 1
set result = $curplot
setplot const
let supply = {{$result}}.v(vdd)[0]
let common = 0.708*supply
let dac = {{$result}}.v(thp) - {{$result}}.v(thn)
destroy $result

* TRIP POINTS
let bracketed = 1
{trips}
* CURVE AND OFFSET
let gain_low = (trip64 - trip0)/(dac[64] - dac[0])
let gain_high = (trip127 - trip64)/(dac[127] - dac[64])
let gain_mid = (gain_low + gain_high)/2
let offset_mv = 1000*(trip64 - gain_mid*dac[64])
print bracketed gain_low gain_high offset_mv
let code = 0
while code lt {DAC_CODES}
  let gain = gain_high
  if code lt 64
    let gain = gain_low
  end
  let value = 1000*(gain*(dac[code] - dac[64]) + gain_mid*dac[64])
  if code eq 0
    echo $&code $&value > {curve}
  else
    echo $&code $&value >> {curve}
  end
  let code = code + 1
end
.endc
.end
"""


def write_decks(args):
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    header = Path(args.header).read_text()
    netlist = Path(args.netlist).resolve()
    for index, slicer in enumerate(SLICERS):
        seed = FIRST_SEED + index
        header_path = out / f"header_{slicer}.spice"
        header_path.write_text(mismatch_header(header, seed))
        (out / f"mismatch_{slicer}.sp").write_text(
            deck(slicer, seed, header_path.resolve(), netlist, f"curve_{slicer}.txt"))
        print(f"mismatch_{slicer}.sp")


# RESULTS

def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    return read_log_text(path.read_text(errors="replace"), path)


def read_log_text(text, path):
    """Bracketing flag, gains and offset printed by one sample's deck."""
    for pattern in ERROR_PATTERNS:
        found = re.search(pattern, text)
        if found:
            raise ValueError(f"{path}: ngspice reported '{found.group(0).strip()}'")
    values = {}
    for name in ("bracketed", "gain_low", "gain_high", "offset_mv"):
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
        if not found:
            raise ValueError(f"{path}: no {name} printed")
        values[name] = float(found[-1])
    if values["bracketed"] != 1:
        raise ValueError(f"{path}: a trip point lay outside its bisection window")
    for name in ("gain_low", "gain_high"):
        if not 0.5 <= values[name] <= 2.0:
            raise ValueError(f"{path}: {name} = {values[name]:g} is not near 1")
    return values


def read_curve(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape != (DAC_CODES, 2) or not np.array_equal(table[:, 0], np.arange(DAC_CODES)):
        raise ValueError(f"{path}: expected 128 lines 'code threshold_mV' in code order")
    if table[-1, 1] - table[0, 1] < 20.0:
        raise ValueError(f"{path}: span {table[-1, 1] - table[0, 1]:g} is not a DAC range in mV")
    return table[:, 1]


def combine(args):
    folder = Path(args.dir)
    curves = np.array([read_curve(folder / f"curve_{slicer}.txt") for slicer in SLICERS])
    results = [read_log(folder / f"mismatch_{slicer}.log") for slicer in SLICERS]

    rows = [f"{code} " + " ".join(f"{value:.3f}" for value in curves[:, code]) for code in range(DAC_CODES)]
    (folder / "curves.txt").write_text("\n".join(rows) + "\n")
    (folder / "offsets.txt").write_text(
        "".join(f"{slicer} {result['offset_mv']:.3f}\n" for slicer, result in zip(SLICERS, results)))

    for slicer, result in zip(SLICERS, results):
        print(f"mismatch_offset_{slicer}_mv = {result['offset_mv']:.3f}")
    offsets = np.array([result["offset_mv"] for result in results])
    spread = curves[:6] - curves[6]
    print(f"mismatch_offset_max_mv = {np.abs(offsets).max():.3f}")
    print(f"mismatch_curve_spread_mv = {np.abs(spread).max():.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch samples of the seven slicers and their DACs.")
    commands = parser.add_subparsers(dest="command", required=True)
    decks = commands.add_parser("decks", help="write one deck a slicer, each with its own seed")
    decks.add_argument("--header", required=True, help="the corner's model header")
    decks.add_argument("--netlist", required=True, help="the corner's cell netlists")
    decks.add_argument("--out", required=True)
    decks.set_defaults(run=write_decks)
    results = commands.add_parser("combine", help="curves.txt and offsets.txt for the harness")
    results.add_argument("--dir", required=True, help="folder of the decks' logs and curves")
    results.set_defaults(run=combine)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (OSError, ValueError) as error:
        print(f"mismatch.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
