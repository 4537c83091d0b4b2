"""The start-up search of a command bench: the model's parameters at the bench's corner, then srx_search
against srx_model under Verilator."""

import dataclasses

import params
import verilated


@dataclasses.dataclass
class Startup:
    parameters: dict
    path: object
    code: int
    code0_loud: bool
    top_quiet: bool

    @property
    def failed(self):
        return self.code0_loud or self.top_quiet


def search(bench, groups):
    """Measure the groups (the bank is chosen on the way), write the parameter file and run the search."""
    try:
        values = params.measure(bench, groups)
    except params.ParamsError as error:
        raise verilated.VerilatorError(f"parameters: {error}") from None
    path = bench.folder / verilated.PARAMETERS
    params.write(path, values, [f"SRX model parameters at {bench.corner}, groups {' '.join(groups)}"])
    code, code0_loud, top_quiet = verilated.search(bench.folder, path)
    return Startup(values, path, code, code0_loud, top_quiet)


def report(found):
    """Print the search's result. A set status leaves the bench without a code, so its rows fail as unmeasured."""
    print(f"bank_code = {int(found.parameters['bank'])}")
    print(f"found_code = {found.code}")
    print(f"code0_loud = {int(found.code0_loud)}")
    print(f"top_quiet = {int(found.top_quiet)}")
    if found.failed:
        print("search failed: " + ("code 0 is loud" if found.code0_loud else "code 31 is quiet"))
