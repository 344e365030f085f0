# ------------------------------------------------------------------------------
# words.py: jitter words of each whole-circuit bench
# ------------------------------------------------------------------------------
"""Per-period (mode, word) sequences of the benches, for the cosimulation and the measurements.

Word k is presented in period k and shapes the edge of period k + 1. In pattern mode (mode 1)
bit k of the word is the STEER level in slot k.
"""

import argparse
import math
import sys
from pathlib import Path

PATTERN = 1
MODULATOR = 0

WORD_MIN = -512
WORD_MAX = 511

# every pattern follows one of very different count
TRANSFER_PATTERNS = [
    0b0000, 0b1111, 0b0001, 0b1110, 0b0010, 0b1101, 0b0100, 0b1011,
    0b1000, 0b0111, 0b0011, 0b1100, 0b0101, 0b1010, 0b0110, 0b1001,
]

# From the operating point the cascode chain and the comparator's tail bias bring RAMP's
# crossing within 0.02 ps a period after about 17 periods at the worst corner. Every bench
# settles on a count-2 pattern, the mean count of the tone and of the pattern sweep.
SETTLING = 20
SETTLING_PATTERN = 0b0101

# one period of the predecessor, then the pattern whose memory is measured
MEMORY_PATTERN = 0b0101
MEMORY_PREDECESSORS = (0b0000, 0b1111)

MC_PATTERNS = (0b0000, 0b1111)

# the sign-off bench after RST_N's release, and the longer record kept outside CI
POWERUP_PERIODS = 40
POWERUP_RECORD_PERIODS = 90

# the supply-step record after settling, with both steps of VDDA inside it
SUPPLY_STEP_PERIODS = 160

TONE_PERIODS = 64
TONE_AMPLITUDE = 0.8

# the model bench's reference: the transfer sweep, then one pattern held for its mean
AGREEMENT_PATTERN = 0b1011
AGREEMENT_PERIODS = 8


def clamp(word):
    return max(WORD_MIN, min(WORD_MAX, word))


def tone(count=TONE_PERIODS, amplitude=TONE_AMPLITUDE):
    """One cycle of the tone at 1/64 of the output rate, rounded half up."""
    full_scale = -WORD_MIN
    return [clamp(math.floor(amplitude * full_scale * math.sin(2 * math.pi * n / count) + 0.5)) for n in range(count)]


def doubled(patterns):
    """Each pattern on two periods, so that the second follows a period of its own count."""
    return [(PATTERN, pattern) for pattern in patterns for _ in range(2)]


def words(bench):
    """List of (mode, word) per period for the bench: transfer, sine, mc, powerup, powerup_record, supplystep
    or model.
    Settling comes first."""
    settling = [(PATTERN, SETTLING_PATTERN)] * SETTLING
    if bench == "transfer":
        body = doubled(TRANSFER_PATTERNS)
        for predecessor in MEMORY_PREDECESSORS:
            body += [(PATTERN, predecessor), (PATTERN, MEMORY_PATTERN)]
        trailing = [(PATTERN, 0b0000)]
    elif bench == "model":
        body = doubled(TRANSFER_PATTERNS)
        for predecessor in MEMORY_PREDECESSORS:
            body += [(PATTERN, predecessor), (PATTERN, MEMORY_PATTERN)]
        body += [(PATTERN, AGREEMENT_PATTERN)] * AGREEMENT_PERIODS
        trailing = [(PATTERN, 0b0000)]
    elif bench == "sine":
        body = [(MODULATOR, word) for word in tone()]
        trailing = [(MODULATOR, 0)]
    elif bench == "mc":
        body = doubled(MC_PATTERNS)
        trailing = [(PATTERN, 0b0000)]
    elif bench == "powerup":
        return [(PATTERN, SETTLING_PATTERN)] * (POWERUP_PERIODS + 1)
    elif bench == "powerup_record":
        return [(PATTERN, SETTLING_PATTERN)] * (POWERUP_RECORD_PERIODS + 1)
    elif bench == "supplystep":
        body = [(PATTERN, SETTLING_PATTERN)] * SUPPLY_STEP_PERIODS
        trailing = [(PATTERN, SETTLING_PATTERN)]
    else:
        raise ValueError(f"no word sequence for bench {bench!r}")
    return settling + body + trailing


BENCHES = ("transfer", "sine", "mc", "powerup", "powerup_record", "supplystep", "model")


# ------------------------------------------------------------------------------
# SystemVerilog include
# ------------------------------------------------------------------------------
def svh(bench):
    """Text of the include that the cosimulation wrapper compiles in."""
    sequence = words(bench)
    lines = [
        "// " + "-" * 77,
        f"// pj_words.svh: jitter words of the {bench} bench",
        "// " + "-" * 77,
        "// {MODE, JW[9:0]} of period index, the last word held after the table",
        "function automatic logic [10:0] word_at(input int index);",
        "    case (index)",
    ]
    for index, (mode, word) in enumerate(sequence):
        lines.append(f"        {index:<4}: word_at = {{1'b{mode}, 10'h{word & 0x3FF:03x}}};  // {word}")
    mode, word = sequence[-1]
    lines += [
        f"        default: word_at = {{1'b{mode}, 10'h{word & 0x3FF:03x}}};",
        "    endcase",
        "endfunction",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pjmeas.words", description="jitter words of a bench")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--svh", type=Path, help="write the SystemVerilog include here")
    arguments = parser.parse_args(argv)

    if arguments.svh is None:
        for mode, word in words(arguments.bench):
            print(mode, word)
        return 0

    arguments.svh.parent.mkdir(parents=True, exist_ok=True)
    arguments.svh.write_text(svh(arguments.bench))
    return 0


if __name__ == "__main__":
    sys.exit(main())
