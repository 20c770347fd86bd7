from dataclasses import dataclass, field

from . import ngspice
from .cells import supply_volts

OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
DRIVER_RAMP = 10e-12
STEP_RAMP = 1e-12
POINTS = 5000
UNSHAPED = 1e-18


@dataclass
class Copy:
    id: int
    driver: str
    note: str
    value: float
    load: float = 1e-15
    cell: str = ""
    dut_nodes: str = ""
    stage_nodes: tuple = ()
    driver_cell: str = ""
    pin_cap: float = 0.0


@dataclass
class Pass:
    stop: float
    alters: list = field(default_factory=list)
    sources: list = field(default_factory=list)
    measures: list = field(default_factory=list)


def supply_node(port):
    return f"sup_{port.lower()}"


def supply_source(port):
    return f"v{supply_node(port)}"


def edge_points(edge, start, ramp, vdd):
    """A single input edge starting at start."""
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    points = [(0, low), (start, low), (start + ramp, high), (start + ramp + 1.0, high)]
    return " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points)


class Bench:
    """Test circuits around one cell at one corner."""

    def __init__(self, kit, corner, cell, driver, models, side=None, volts=None):
        self.kit = kit
        self.models = models
        self.corner = corner
        self.cell = cell
        self.driver = driver
        self.vdd = corner.vdd
        self.side = dict(side or {})
        self.volts = dict(volts or {})

    def with_side(self, side):
        return Bench(self.kit, self.corner, self.cell, self.driver, self.models, side, self.volts)

    def supplies(self):
        return [{"node": supply_node(port), "port": port, "volts": self.volts.get(port, supply_volts(self.kit, port, self.vdd))}
                for port in self.cell.supplies]

    def dut_nodes(self, index, pin, side=None):
        side = self.side if side is None else side
        nodes = []
        for port in self.cell.ports:
            if port == pin:
                nodes.append(f"a{index}")
            elif port in self.cell.outputs:
                nodes.append(f"y{index}")
            elif port in self.cell.supplies:
                nodes.append(f"sup_{port.lower()}")
            else:
                nodes.append("hi" if side.get(port, 0) else "0")
        return " ".join(nodes)

    def stage_nodes(self, index):
        driver = self.driver

        def nodes(inp, out):
            mapped = []
            for port in driver.ports:
                if port in driver.inputs:
                    mapped.append(inp)
                elif port in driver.outputs:
                    mapped.append(out)
                else:
                    mapped.append("drv" if supply_volts(self.kit, port, self.vdd) else "0")
            return " ".join(mapped)
        return (nodes(f"s{index}", f"m{index}"), nodes(f"m{index}", f"p{index}"))

    def circuit(self, kind, pin, index=0, side=None):
        if kind == "stage":
            return Copy(index, "stage", f"two {self.driver.short} stages and a shaping capacitor", UNSHAPED,
                        cell=self.cell.name, dut_nodes=self.dut_nodes(index, pin, side),
                        stage_nodes=self.stage_nodes(index), driver_cell=self.driver.name)
        return Copy(index, "resistor", "a fast step through a series resistor", 1e3,
                    cell=self.cell.name, dut_nodes=self.dut_nodes(index, pin, side))

    @staticmethod
    def ramp(kind):
        return DRIVER_RAMP if kind == "stage" else STEP_RAMP

    @staticmethod
    def driver_element(kind, index=0):
        return f"cs{index}" if kind == "stage" else f"rs{index}"

    def deck(self, title, copies, passes, points=POINTS):
        netlists = []
        if any(copy.cell for copy in copies):
            netlists.append(str(self.cell.netlist.resolve()))
        if any(copy.driver == "stage" for copy in copies):
            netlists.append(str(self.driver.netlist.resolve()))
        text = ngspice.render("transient.sp.j2", title=title, models=self.models,
                              netlists=netlists, temp=self.corner.temp, options=OPTIONS, supplies=self.supplies(),
                              vdd=self.vdd, copies=copies, passes=passes, points=points)
        expects = tuple(name for one in passes for name, _ in one.measures)
        return ngspice.Deck(title, text, expects, models=True, owner=f"{self.cell.name} {self.corner.name}")


def levels(vdd, fractions, edge):
    """Pin voltages at fractions of an edge's progress."""
    return [vdd * f if edge == "rise" else vdd * (1 - f) for f in fractions]


def crossing(name, node, volts, edge, after):
    return (name, f"when v({node})={volts:.6g} {edge}=1 td={after:.9g}")


def interval(name, node_from, volts_from, edge_from, node_to, volts_to, edge_to, after):
    return (name, f"trig v({node_from}) val={volts_from:.6g} {edge_from}=1 td={after:.9g} "
                  f"targ v({node_to}) val={volts_to:.6g} {edge_to}=1 td={after:.9g}")


def opposite(edge):
    return "fall" if edge == "rise" else "rise"
