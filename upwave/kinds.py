from dataclasses import dataclass

from . import UpwaveError, cells, logic

ONE_STAGE = "one stage"
TWO_STAGES = "two stages"
ISOLATION = "isolation"


@dataclass(frozen=True)
class Kind:
    """What the procedures of one cell are chosen by, read once from its truth table and netlist."""
    name: str
    output: str
    stages: int
    arcs: tuple
    isolation: dict = None

    @property
    def isolated_pins(self):
        return tuple(self.isolation["data"]) if self.isolation else ()

    @property
    def asserted(self):
        return {self.isolation["enable"]: self.isolation["asserted"]}


def decide(cell, truth, netlist_text, enable_names):
    """One stage, several stages, or an isolation cell whose data pins are also measured with isolation asserted."""
    if len(cell.outputs) != 1:
        raise UpwaveError(f"{cell.name}: cells with {len(cell.outputs)} outputs are not handled")
    output = cell.outputs[0]
    levels = truth.get(output)
    if levels is None or len(levels) != 2 ** len(cell.inputs) or not set(levels) <= {0, 1}:
        raise UpwaveError(f"{cell.name}: the truth table of {output} is not one level for each of the "
                          f"{2 ** len(cell.inputs)} input states: {levels}")
    stages = cells.stages(cell, netlist_text)
    isolation = logic.isolation(cell.inputs, truth[output], enable_names)
    arcs = tuple(logic.arcs(cell.inputs, truth[output]))
    if not arcs:
        raise UpwaveError(f"{cell.name}: output {output} depends on no input")
    name = ISOLATION if isolation else {1: ONE_STAGE, 2: TWO_STAGES}.get(stages, f"{stages} stages")
    return Kind(name, output, stages, arcs, isolation)
