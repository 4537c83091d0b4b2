"""The search's verdict as the chip takes it: the slicer in CAL mode, with its threshold anywhere within 3 sigma of
its mismatch, and the sensitivity and gain budget at the code that each such search finds."""

import verilated

SIDES = (("low", -3.0), ("high", 3.0))
HALVINGS = 14


def boundary_current(is_loud, quiet, loud, halvings=HALVINGS):
    """The tail current between quiet and loud (A) where a verdict flips, by bisection. Both ends are tried first,
    and a pair that does not bracket the flip fails."""
    if not (quiet < loud):
        raise verilated.VerilatorError(f"no current bracket from {quiet:.6g} to {loud:.6g} A")
    if is_loud(quiet) or not is_loud(loud):
        raise verilated.VerilatorError(f"{quiet:.6g} and {loud:.6g} A do not bracket the verdict's flip")
    for _ in range(halvings):
        middle = (quiet + loud) / 2
        if is_loud(middle):
            loud = middle
        else:
            quiet = middle
    return (quiet + loud) / 2


def slicer_loud(folder, path, code, shift):
    """Whether the slicer calls a trial loud at a given tail current: its decision at the QCLK rise 1 us after the
    kick, which the search reads."""
    def loud(current):
        found = verilated.run(folder, "trial", path, code=code, settle=0, i_tail=current, threshold_shift=shift)
        if "verdict_dout" not in found or found["verdict_dout"] not in (0.0, 1.0):
            raise verilated.VerilatorError("the trial printed no slicer decision")
        return found["verdict_dout"] == 1.0
    return loud


def search(folder, path, shift, from_noise=False, seed=1):
    """srx_search against the model with the slicer's verdict, its threshold shifted by shift sigmas. from_noise
    leaves out the kick and turns the noise on, so each trial starts from the tank's noise as on the chip."""
    if from_noise:
        return verilated.search(folder, path, verdict="slicer", threshold_shift=shift, kick=0, noise=1, seed=seed)
    return verilated.search(folder, path, verdict="slicer", threshold_shift=shift)
