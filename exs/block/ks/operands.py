"""Critical operands of an n-bit adder, in the spirit of section 5 of ../shared/seeds/001_53dc81c07c236ed3.txt:
for every k = 0..n, the operand patterns that set a longest run of exactly k consecutive propagate bits
(p_i = a_i ^ b_i), at every start bit s of the run, in three families:
  carry    the run's bits propagate with the 1 in a, bit s-1 generates (a = b = 1; none when s = 0),
           every other bit kills (a = b = 0): a carry enters at s and ripples to bit s+k
  swap     the same with the run's 1s in b
  nocarry  the run propagates (1s in a), bit s-1 kills, every other bit generates: carries everywhere
           except through the run
k = 0 has no run: every bit kills, every bit generates, or they alternate. The worst case a = all ones,
b = 1 (a carry from bit 0 through 15 propagate bits; it is also carry:15:1) comes first, random operand
pairs (random.Random(seed)) last. Duplicates keep their first label.
"""
import random
from dataclasses import dataclass

FULL_RANDOM, SEED = 64, 12


@dataclass(frozen=True)
class Op:
    a: int
    b: int
    label: str      # family:k:start, worst, random:<i>, or zero/ones/alt for k = 0


def longest_run(a: int, b: int, bits: int) -> int:
    p, best, cur = a ^ b, 0, 0
    for i in range(bits):
        cur = cur + 1 if p >> i & 1 else 0
        best = max(best, cur)
    return best


def runs(bits: int) -> list[Op]:
    full = (1 << bits) - 1
    alt = int("01" * bits, 2) & full
    out = [Op(0, 0, "zero:0:0"), Op(full, full, "ones:0:0"), Op(alt, alt, "alt:0:0")]
    for k in range(1, bits + 1):
        for s in range(bits - k + 1):
            run = ((1 << k) - 1) << s
            below = 1 << (s - 1) if s else 0
            out.append(Op(run | below, below, f"carry:{k}:{s}"))
            out.append(Op(below, run | below, f"swap:{k}:{s}"))
            gen = full & ~run & ~below
            out.append(Op(run | gen, gen, f"nocarry:{k}:{s}"))
    return out


def operands(bits: int = 16, n_random: int = FULL_RANDOM, seed: int = SEED) -> list[Op]:
    full = (1 << bits) - 1
    rng = random.Random(seed)
    ops = [Op(full, 1, "worst")] + runs(bits)
    ops += [Op(rng.getrandbits(bits), rng.getrandbits(bits), f"random:{i}") for i in range(n_random)]
    seen, out = set(), []
    for o in ops:
        if (o.a, o.b) not in seen:
            seen.add((o.a, o.b))
            out.append(o)
    return out


def reduced(bits: int = 16) -> list[Op]:
    """The CI set: the worst case, the longest runs with and without a carry, one short run each way,
    no run (all generate), and 4 random pairs (seed SEED)."""
    full = (1 << bits) - 1
    want = {"worst", f"carry:{bits}:0", f"nocarry:{bits - 1}:1", f"carry:{bits // 2}:{bits // 4}",
            f"swap:1:{bits // 2}", "ones:0:0"}
    ops = [o for o in operands(bits, 4, SEED) if o.label in want or o.label.startswith("random:")]
    if {o.label for o in ops} < want:
        raise AssertionError(f"reduced set lacks {want - {o.label for o in ops}}")
    return ops


def check_claims(ops: list[Op], bits: int = 16) -> None:
    """Each family:k:s operand has a longest propagate run of exactly k; raises on the first that does not."""
    for o in ops:
        parts = o.label.split(":")
        if len(parts) == 3:
            k = int(parts[1])
            if longest_run(o.a, o.b, bits) != k:
                raise AssertionError(f"{o.label}: a={o.a:#x} b={o.b:#x} has a longest run of "
                                     f"{longest_run(o.a, o.b, bits)}, not {k}")
