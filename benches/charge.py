"""The feedback offset at which refbuf, the PFD and the pump deliver no net charge in a cycle, read by the
pump bench and by the loop bench's model parameters."""

# offsets that benches/pump.sp runs at each tuning voltage
OFFSETS = 4


def zero_lag(runs, reach=2.0):
    """Offset of zero net charge on the rising branch, where the loop can lock.

    The zero is interpolated within the adjacent pair that brackets it. Where no pair does, it is
    extrapolated from the end pair on the side of the zero, at most reach times their spacing."""
    runs = sorted(runs)
    lags = [lag for lag, _ in runs]
    charges = [charge for _, charge in runs]
    if len(runs) < 2 or len(set(lags)) != len(lags):
        raise ValueError("need two or more runs at distinct offsets")
    for k in range(len(runs) - 1):
        if charges[k] <= 0 <= charges[k + 1] and charges[k] < charges[k + 1]:
            return lags[k] - charges[k] * (lags[k + 1] - lags[k]) / (charges[k + 1] - charges[k])
    if all(charge > 0 for charge in charges):
        (lag0, charge0), (lag1, charge1) = runs[0], runs[1]
    elif all(charge < 0 for charge in charges):
        (lag0, charge0), (lag1, charge1) = runs[-2], runs[-1]
    else:
        raise ValueError("the net charge falls through zero as the feedback lags more")
    if charge1 <= charge0:
        raise ValueError("the net charge does not rise with the offset near the zero")
    root = lag0 - charge0 * (lag1 - lag0) / (charge1 - charge0)
    if min(abs(root - lag0), abs(root - lag1)) > reach * (lag1 - lag0):
        raise ValueError(f"the zero lies {root * 1e12:.0f} ps out, beyond the runs' reach")
    return root
