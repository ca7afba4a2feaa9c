# ============================================================================
# wake.py   peak ratio and wake time from the wake bench
# ============================================================================

from dataclasses import dataclass

HEADERS = ("hdr_1",)
CASES   = ("chain", "all")
NODES   = 8
SETTLED_PCT = 95.0


class WakeError(ValueError):
    pass


@dataclass(frozen=True)
class Settle:
    node:    str
    time_ns: float
    end_pct: float


def node_names(header, case):
    return [f"{header}_{case}_vdd{node}" for node in range(1, NODES + 1)]


def figure_names(header):
    names = [f"{header}_peak_{case}_ma" for case in CASES]
    for case in CASES:
        names.append(f"{header}_{case}_en_ns")
        for node in node_names(header, case):
            names += [f"{node}_ns", f"{node}_pct"]
    return names


def last_settled(settles):
    """The node that crosses 95% of TVDD last, once every node ends above it."""
    if not settles:
        raise WakeError("no switched node")
    for settle in settles:
        if settle.end_pct < SETTLED_PCT:
            raise WakeError(f"{settle.node} ends at {settle.end_pct:g}% of TVDD, "
                            f"below {SETTLED_PCT:g}%")
    return max(settles, key=lambda settle: settle.time_ns)


def peak_ratio(chain_ma, all_ma):
    if chain_ma <= 0 or all_ma <= 0:
        raise WakeError(f"peak currents must be positive, chain {chain_ma:g} mA, "
                        f"all together {all_ma:g} mA")
    return chain_ma / all_ma


def wake_ns(header, case, figures):
    settles = [Settle(node, figures[f"{node}_ns"], figures[f"{node}_pct"])
               for node in node_names(header, case)]
    last = last_settled(settles)
    start = figures[f"{header}_{case}_en_ns"]
    if last.time_ns <= start:
        raise WakeError(f"{last.node} crosses 95% of TVDD at {last.time_ns:g} ns, "
                        f"not after the first EN edge at {start:g} ns")
    return last.time_ns - start


def wake(header, figures):
    """The figures that wake_post.py prints for one header."""
    return {f"{header}_peak_ratio": peak_ratio(figures[f"{header}_peak_chain_ma"],
                                               figures[f"{header}_peak_all_ma"]),
            f"{header}_wake_ns":     wake_ns(header, "chain", figures),
            f"{header}_wake_all_ns": wake_ns(header, "all", figures)}
