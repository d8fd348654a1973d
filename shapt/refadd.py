"""Reference adder: the carries of a + b computed the plain way (integer addition),
never from the tree's equations.  c_k is the carry into bit k."""


def carry_into(a: int, b: int, k: int, cin: int = 0) -> int:
    mask = (1 << k) - 1
    return ((a & mask) + (b & mask) + cin) >> k


def tree_carries(a: int, b: int, width: int = 32) -> dict[str, int]:
    """c4, c8, ..., c(width-4) and the upper half's group P/G (GP16, GG16) of a + b."""
    out = {f"c{k}": carry_into(a, b, k) for k in range(4, width, 4)}
    half = width // 2
    hi_a, hi_b = a >> half, b >> half
    m = (1 << half) - 1
    out["GG16"] = carry_into(hi_a, hi_b, half)                 # generate of bits 16..31
    out["GP16"] = int(all(((hi_a | hi_b) >> i) & 1 for i in range(half)))  # all propagate (a|b)
    return out


def reference(a: int, b: int, outputs: list[str], width: int) -> dict[str, int]:
    """Each named tree output of a + b: c<k> the carry into bit k (k = width: carry
    out), GG<h> / GP<h> the group generate / propagate (a|b) of bits h..width-1."""
    out = {}
    for o in outputs:
        if o.startswith("c"):
            out[o] = carry_into(a, b, int(o[1:]))
        elif o.startswith("GG"):
            h = int(o[2:])
            out[o] = carry_into(a >> h, b >> h, width - h)
        elif o.startswith("GP"):
            h = int(o[2:])
            out[o] = int(all(((a | b) >> i) & 1 for i in range(h, width)))
        else:
            raise ValueError(f"reference adder: unknown output '{o}'")
    return out


def critical_vector(width: int = 32) -> tuple[int, int]:
    """The critical operation of Fig. 9 in Section 4 of
    *Design of high-speed low-power parallel-prefix adder trees in nanometer technologies*:
    a0 = b0 = 1, then a_i = 0, b_i = 1 (i = 1..width-1)."""
    return 1, (1 << width) - 1
