import json
from dataclasses import dataclass
from pathlib import Path

from . import UpwaveError, capacitance, cells, drive, environment, extract, header, kinds, kit as kits, logic, ngspice, power, store, timing
from .bench import Bench
from .store import write_atomic

DRIVER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_16"
PACKAGE = Path(__file__).resolve().parent


@dataclass(frozen=True)
class Context:
    """What a procedure may use: the runner, and the test bench of one cell at one corner."""
    runner: object
    bench: Bench
    max_transition: float
    where: str
    log: object

    @property
    def vdd(self):
        return self.bench.vdd

    def say(self, text):
        self.log(f"{self.where}: {text}")


class Characterisation:
    """One cell at one corner."""

    def __init__(self, runner, kit, corner, cell_name, extracted="build/extracted", log=print, driver=DRIVER,
                 model_form="devices", model_set="combined"):
        self.runner = runner
        self.kit = kit
        self.corner = corner
        self.log = log
        self.cell = cells.load(kit, cell_name, extracted)
        # the driver is run with its fingers summed, which halves the cost of a stage-driven run or better
        drivers = Path(runner.build) / "drivers"
        extract.driver_form(Path(extracted) / f"{driver}.spice", drivers)
        self.driver = cells.load(kit, driver, drivers)
        self.model_set = model_set
        used = cells.device_models(self.cell.netlist.read_text()) | cells.device_models(self.driver.netlist.read_text())
        self.models = kits.model_card(kit, corner, Path(runner.build) / "models", model_form, model_set, sorted(used))
        self.bench = Bench(kit, corner, self.cell, self.driver, self.models)
        self.header = header.read(corner)
        for name in header.THRESHOLDS:
            expected = 0.5 if "input" in name or "output" in name else 0.2 if "lower" in name else 0.8
            if abs(header.threshold(self.header, name) - expected) > 1e-9:
                raise UpwaveError(f"{corner.liberty.name}: {name} is not {expected * 100:.0f}%, "
                                  "which is the only threshold set these decks measure")
        self.max_transition = float(self.header["attributes"]["default_max_transition"]) * header.seconds(self.header)
        self.where = f"{self.cell.short} at {corner.name}" + (f" on the {model_set} models" if model_set != "combined" else "")
        self.context = Context(runner, self.bench, self.max_transition, self.where, log)

    def key(self):
        """A digest of everything that the record is made from: this package, the kit description, both
        netlists, every model file, the kit's Liberty and Verilog, and the environment part."""
        sources = sorted(path for path in PACKAGE.rglob("*") if path.is_file() and path.suffix in (".py", ".j2", ".tcl"))
        files = [self.cell.netlist, self.driver.netlist, self.corner.liberty, self.kit.verilog, self.kit.primitives]
        models = ngspice.referenced_files(self.models, Path(self.runner.build))
        parts = [repr(self.kit), repr(self.corner), self.cell.name, self.driver.name, self.model_set, self.models,
                 environment.part()]
        parts += [f"{path.relative_to(PACKAGE)} {ngspice.file_digest(path)}" for path in sources]
        parts += [f"{path.name} {ngspice.file_digest(path.resolve())}" for path in files]
        parts += [f"{path.name} {digest}" for path, digest in sorted(models.items())]
        return store.digest(*parts)

    def run(self):
        """The truth table, then each procedure in turn, each adding its part of the record."""
        self.context.say("truth table")
        truth = logic.spice_truth(self.runner, self.kit, self.corner, self.cell, self.models)
        logic.compare(self.cell, truth, logic.verilog_truth(self.kit, self.cell, Path(self.runner.build) / "cache" / "verilog"))
        netlist_text = self.cell.netlist.read_text()
        kind = kinds.decide(self.cell, truth, netlist_text, self.kit.isolation_enable)
        record = {"cell": self.cell.name, "corner": self.corner.name, "models": self.model_set, "vdd": self.corner.vdd,
                  "temp": self.corner.temp, "netlist": str(self.cell.netlist), "ports": self.cell.ports, "inputs": self.cell.inputs,
                  "outputs": self.cell.outputs, "supplies": {port: self.kit.role(port) for port in self.cell.supplies},
                  "max_transition": self.max_transition, "pins": {}, "arcs": [], "truth": truth,
                  "function": {output: logic.function_string(self.cell.inputs, truth[output]) for output in self.cell.outputs},
                  "kind": kind.name, "stages": kind.stages,
                  "rails": dict(zip(("power", "ground"), power.rails(self.kit, self.cell, netlist_text))),
                  "supplied": power.supplied(self.kit, self.cell, netlist_text), "isolation": kind.isolation}

        self.context.say("leakage by supply")
        record["leakage"] = power.leakage(self.runner, self.kit, self.corner, self.cell, self.models)
        power.check_states(record["leakage"], truth, self.cell, self.where)

        for pin, sense, sides in kind.arcs:
            timed = timing.characterise(self.context, pin, kind.output, sense, sides)
            self.context.say("internal energy by supply")
            timed.arc["internal_power"] = power.internal(timed, record["supplied"], record["rails"]["power"], record["leakage"])
            self.context.say("straight-ramp comparison")
            timed.arc["ramp_shift"] = timing.ramp_shift(self.context, timed)
            self.context.say("capacitance by both methods")
            timed.pin_record["capacitance"] = capacitance.measure(self.context, timed)
            self.context.say("drive fit")
            timed.arc["drive"] = drive.measure(self.context, timed, timed.pin_record["capacitance"]["liberty"]["capacitance"])
            record["pins"][pin] = timed.pin_record
            record["arcs"].append(timed.arc)

        for pin in kind.isolated_pins:
            self.context.say(f"capacitance of pin {pin} with isolation asserted")
            measured = record["pins"][pin]["capacitance"]
            measured.update(capacitance.isolated(self.context, pin, measured, kind.asserted))
        return record


def save(record, path):
    write_atomic(path, json.dumps(record, indent=1))
