#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

# PRBS7 on x^7 + x^6 + 1 as a Fibonacci LFSR, b[n] = b[n-6] XOR b[n-7]. The register
# starts at all ones and the first new bit is the first bit sent, so the stream
# begins 0000001000001100. Bits pair up MSB first into Gray coded levels.
SEED = 0x7F

# Symbol k starts at delay + k*UI, the 50 % point of its edge. Edges are linear
# ramps of 80 ps from 0 to 100 % (48 ps from 20 to 80 %) centred on the boundary.
UI = 500e-12
EDGE = 80e-12
COMMON_MODE = 0.9
SOURCE_OHMS = 50.0         # a side
PAD_FARADS = 200e-15       # a side
BLOCK_FARADS = 100e-9      # a side, DC block of the bench driver
LEVELS_MV = (-400.0, -400.0 / 3, 400.0 / 3, 400.0)   # differential across 100 ohm

# Gray pair (msb, lsb) -> level
GRAY_TO_LEVEL = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}
LEVEL_TO_GRAY = {level: pair for pair, level in GRAY_TO_LEVEL.items()}


# BITS AND SYMBOLS

def prbs7(count, seed=SEED):
    """First count bits of PRBS7 from the given register state."""
    if not isinstance(count, int) or count < 0:
        raise ValueError(f"bit count must be a non-negative integer, not {count!r}")
    if not isinstance(seed, int) or not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1..127, not {seed!r}")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def gray_decode(msb, lsb):
    """Level 0..3 of a Gray pair."""
    try:
        return GRAY_TO_LEVEL[(int(msb), int(lsb))]
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"not a Gray pair: ({msb!r}, {lsb!r})") from None


def gray_encode(level):
    """Gray pair (msb, lsb) of a level 0..3."""
    check_symbols([level])
    return LEVEL_TO_GRAY[level]


def symbols_from_bits(bits):
    if len(bits) % 2:
        raise ValueError("an odd number of bits does not make whole PAM4 symbols")
    return [gray_decode(bits[i], bits[i + 1]) for i in range(0, len(bits), 2)]


def bits_from_symbols(symbols):
    check_symbols(symbols)
    bits = []
    for level in symbols:
        bits.extend(LEVEL_TO_GRAY[level])
    return bits


def prbs7_symbols(count, seed=SEED):
    """First count PAM4 symbols of PRBS7 (the pattern repeats every 127 symbols)."""
    return symbols_from_bits(prbs7(2 * count, seed))


def check_symbols(symbols):
    if len(symbols) == 0:
        raise ValueError("empty symbol list")
    for level in symbols:
        if isinstance(level, bool) or not isinstance(level, int) or not 0 <= level <= 3:
            raise ValueError(f"symbol must be an integer 0..3, not {level!r}")


# DRIVER WAVEFORM

def driver_pwl(symbols, delay, ui=UI, edge=EDGE):
    """Corner points (time s, differential V at a matched load) of the driver."""
    check_symbols(symbols)
    if not delay >= 0:
        raise ValueError(f"start delay must be >= 0, not {delay!r}")
    if not 0 < edge < ui:
        raise ValueError(f"edge {edge!r} must lie between 0 and the UI {ui!r}")

    volts = [LEVELS_MV[level] / 1000 for level in symbols]
    points = [(0.0, volts[0])]
    for k in range(1, len(symbols)):
        if volts[k] == volts[k - 1]:
            continue
        boundary = delay + k * ui
        points.append((boundary - edge / 2, volts[k - 1]))
        points.append((boundary + edge / 2, volts[k]))
    points.append((delay + len(symbols) * ui, volts[-1]))
    return points


def format_pwl(points, sign):
    # The EMF is twice the load level, half of it on each side.
    pairs = [f"{t * 1e12:.3f}p {COMMON_MODE + sign * v:.6f}" for t, v in points]
    lines = []
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    return lines


def driver_deck(symbols, delay, ui=UI, edge=EDGE):
    # The EMF rests at zero differential, the pattern's mean, at the operating point, so the
    # DC blocks start with no differential charge. It reaches the first level in half an edge.
    points = driver_pwl(symbols, delay, ui, edge)
    points = [(0.0, 0.0), (edge / 2, points[0][1])] + points[1:]
    lines = [
        f"* pam4 driver: {len(symbols)} symbols, first at {delay * 1e12:.1f} ps, "
        f"UI {ui * 1e12:.1f} ps, {edge * 1e12:.0f} ps edges 0-100 %",
        "* Bench equipment, AC-coupled: the receiver sets its own input common mode.",
        ".subckt pam4_driver outp outn",
        "vemfp emfp 0 pwl(",
    ]
    lines += format_pwl(points, +1)
    lines += ["+ )", "vemfn emfn 0 pwl("]
    lines += format_pwl(points, -1)
    lines += [
        "+ )",
        f"rsrcp emfp drivep {SOURCE_OHMS:g}",
        f"rsrcn emfn driven {SOURCE_OHMS:g}",
        f"cpadp drivep 0 {PAD_FARADS * 1e15:g}f",
        f"cpadn driven 0 {PAD_FARADS * 1e15:g}f",
        f"cblockp drivep outp {BLOCK_FARADS * 1e9:g}n",
        f"cblockn driven outn {BLOCK_FARADS * 1e9:g}n",
        ".ends pam4_driver",
        "",
    ]
    return "\n".join(lines)


def symbols_path(deck_path):
    deck_path = Path(deck_path)
    return deck_path.with_name(deck_path.stem + "_symbols.txt")


def write_driver(path, symbols, delay, ui=UI, edge=EDGE):
    """Write the driver include and the sent symbols (one 0..3 a line) beside it."""
    text = driver_deck(symbols, delay, ui, edge)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    symbols_path(path).write_text("".join(f"{level}\n" for level in symbols))
    return path


def read_symbols(path):
    text = Path(path).read_text()
    symbols = []
    for number, line in enumerate(text.splitlines(), 1):
        try:
            symbols.append(int(line.strip()))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a symbol: {line!r}") from None
    check_symbols(symbols)
    return symbols


# COMMAND LINE

def parse_time(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    text = text.strip().lower().removesuffix("s")
    try:
        if text and text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a time: {text!r}") from None


def parse_list(text):
    try:
        symbols = [int(item) for item in text.replace(",", " ").split()]
        check_symbols(symbols)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    return symbols


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the PAM4 bench driver include.")
    parser.add_argument("--out", required=True, help="driver include to write (.spice)")
    parser.add_argument("--symbols", type=int, help="number of PRBS7 symbols")
    parser.add_argument("--list", type=parse_list, help="symbols to send instead of PRBS7 (e.g. 0,0,2,0,0)")
    parser.add_argument("--delay", type=parse_time, default=0.0, help="start of the first symbol (e.g. 1n)")
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=SEED)
    args = parser.parse_args(argv)

    if (args.symbols is None) == (args.list is None):
        parser.error("give exactly one of --symbols and --list")
    if args.list is not None:
        symbols = args.list
    else:
        if args.symbols < 1:
            parser.error("--symbols must be at least 1")
        try:
            symbols = prbs7_symbols(args.symbols, args.seed)
        except ValueError as error:
            parser.error(str(error))

    path = write_driver(args.out, symbols, args.delay)
    print(f"symbols = {len(symbols)}")
    print(f"wrote {path} and {symbols_path(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
