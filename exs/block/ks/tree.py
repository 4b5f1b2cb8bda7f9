"""One description of an n-bit Kogge-Stone prefix tree (../shared/seeds/000_4074d6591f30b051.txt, eq. (3)
and section IV, Fig. 7).

Level 0 is the pg stage: (g_i, p_i) of bit i. A dot node (m, i) exists for m = 1..log2(n) and
i >= 2**(m-1); it combines the upper span, column i at level m-1 (GI, PI), with the lower span, column
i - 2**(m-1) at its last level <= m-1 (GJ, PJ). A column's nodes are contiguous from level 1, so GI, PI
always come from the node right below. The node is black (G and P) when its span does not reach bit 0
(a later level needs its P), grey (G only) when it does: then G is the carry c[i+1].

Odd/even form: nodes at odd levels are odd, at even levels even; the precharge inputs GPRE, PPRE of
node (m, i) are column i at level m-2 (level 0 for m = 2), and the first node of a column (m = 1) takes
g_i, p_i, its evaluation inputs, as its precharge inputs, as the paper does.
"""
from dataclasses import dataclass

BITS = 16


@dataclass(frozen=True)
class Node:
    level: int
    col: int
    black: bool
    hi: tuple[int, int]         # (level, col) of the upper span: GI, PI
    lo: tuple[int, int]         # (level, col) of the lower span: GJ (and PJ if black)
    pre: tuple[int, int]        # (level, col) of the odd/even precharge group: GPRE, PPRE

    @property
    def parity(self) -> str:
        return "odd" if self.level % 2 else "even"

    @property
    def span(self) -> tuple[int, int]:
        """Bits (high, low) this node's group covers."""
        return self.col, max(0, self.col - 2 ** self.level + 1)


def levels(bits: int = BITS) -> int:
    if bits < 2 or bits & (bits - 1):
        raise ValueError(f"a Kogge-Stone tree here needs a power-of-two width >= 2, not {bits}")
    return bits.bit_length() - 1


def last_level(col: int, level: int) -> int:
    """The highest level <= level at which column col has a node (0: the pg stage)."""
    return 0 if col == 0 else min(level, col.bit_length())


def nodes(bits: int = BITS) -> list[Node]:
    out = []
    for m in range(1, levels(bits) + 1):
        d = 2 ** (m - 1)
        for i in range(d, bits):
            lo = i - d
            pre = (max(0, m - 2), i) if m >= 2 else (0, i)
            out.append(Node(m, i, black=i - 2 * d + 1 > 0, hi=(m - 1, i), lo=(last_level(lo, m - 1), lo), pre=pre))
    return out


def carry(col: int, bits: int = BITS) -> tuple[int, int]:
    """(level, col) whose G is c[col+1] = G of bits col..0."""
    return last_level(col, levels(bits)), col


def check(bits: int = BITS, tree: list[Node] | None = None) -> None:
    """The tree (default: nodes(bits)) computes every carry: each node joins two adjacent spans, each grey
    node's span ends at bit 0, each black node's does not, every referenced group exists before it is
    used and is black where its P is used, and the odd/even precharge group is column i at level m-2."""
    have = {(0, i): True for i in range(bits)}
    for n in nodes(bits) if tree is None else tree:
        for ref, need_p in ((n.hi, True), (n.lo, n.black), (n.pre, True)):
            if ref not in have or (need_p and not have[ref]):
                raise AssertionError(f"node {n}: input {ref} missing or grey")
        hi_span = (n.col, max(0, n.col - 2 ** (n.level - 1) + 1))
        lo_level, lo_col = n.lo
        lo_span = (lo_col, max(0, lo_col - 2 ** lo_level + 1))
        if lo_span[0] != hi_span[1] - 1 or n.span != (hi_span[0], lo_span[1]):
            raise AssertionError(f"node {n}: spans {hi_span} and {lo_span} do not join to {n.span}")
        if n.black != (n.span[1] > 0):
            raise AssertionError(f"node {n}: black={n.black} but span {n.span}")
        if n.pre != (max(0, n.level - 2), n.col):
            raise AssertionError(f"node {n}: precharge group {n.pre} is not column {n.col} at level m-2")
        have[n.level, n.col] = n.black
    for i in range(bits):
        lvl, col = carry(i, bits)
        if (lvl, col) not in have or (lvl > 0 and max(0, col - 2 ** lvl + 1) != 0) or (lvl == 0 and col != 0):
            raise AssertionError(f"carry {i + 1}: group {(lvl, col)} does not span bits {i}..0")
