import itertools
import subprocess
import tempfile
from pathlib import Path

from . import UpwaveError, environment, ngspice, store
from .cells import supply_volts
from .readers import printed_table

LOW = 0.1
HIGH = 0.9


def level(volts, vdd, node="a node"):
    """0 at or below LOW of vdd, 1 at or above HIGH; a voltage between, or no number, is refused."""
    if volts <= LOW * vdd:
        return 0
    if volts >= HIGH * vdd:
        return 1
    raise UpwaveError(f"{node} sits at {volts:.3f} V, neither level")


def vectors(inputs):
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def state_nodes(cell, vector, index, supply_node):
    """The cell's ports in one input state: inputs tied to hi or 0, outputs named by state, supplies by supply_node."""
    nodes = []
    for port in cell.ports:
        if port in cell.inputs:
            nodes.append("hi" if vector[port] else "0")
        elif port in cell.outputs:
            nodes.append(f"o_{port.lower()}_{index}")
        else:
            nodes.append(supply_node(port))
    return " ".join(nodes)


def spice_truth(runner, kit, corner, cell, models):
    """{output: [level for each input vector]} from a DC operating point of the extracted netlist."""
    entries = []
    for index, vector in enumerate(vectors(cell.inputs)):
        nodes = state_nodes(cell, vector, index, lambda port: f"sup_{port.lower()}")
        entries.append({"id": index, "nodes": nodes,
                        "outputs": [f"o_{port.lower()}_{index}" for port in cell.outputs]})
    supplies = [{"node": f"sup_{port.lower()}", "volts": supply_volts(kit, port, corner.vdd)} for port in cell.supplies]
    text = ngspice.render("truth.sp.j2", title=f"truth table of {cell.short} at {corner.name}", models=models,
                          netlist=str(cell.netlist.resolve()), temp=corner.temp,
                          supplies=supplies, vdd=corner.vdd, vectors=entries, cell=cell.name, points=1000)
    expects = tuple(output for entry in entries for output in entry["outputs"])
    deck = ngspice.Deck(f"truth table of {cell.short}", text, expects, owner=f"{cell.name} {corner.name}")
    values = runner.run([deck], step="logic")[0]
    table = {}
    for index, _ in enumerate(entries):
        for port in cell.outputs:
            node = f"{cell.short} at {corner.name}: output {port} for {vectors(cell.inputs)[index]}"
            table.setdefault(port, []).append(level(values[f"o_{port.lower()}_{index}"], corner.vdd, node))
    return table


def verilog_truth(kit, cell, cache=None):
    """{output: [level for each input vector]} from the kit's Verilog model, run in Icarus.

    With a cache folder, the printed vectors of an identical testbench on identical models are reused."""
    lines = ["`timescale 1ns/1ps", "module tb;"]
    lines += [f"reg {pin};" for pin in cell.inputs] + [f"wire {pin};" for pin in cell.outputs]
    connections = ", ".join(f".{pin}({pin})" for pin in cell.inputs + cell.outputs)
    lines += [f"{cell.name} dut({connections});", "initial begin"]
    for vector in vectors(cell.inputs):
        lines += [f"  {pin} = {level};" for pin, level in vector.items()]
        lines.append("  #1 $display(\"@@ " + " ".join(f"{pin}=%b" for pin in cell.outputs) + "\", "
                     + ", ".join(cell.outputs) + ");")
    lines += ["  $finish;", "end", "endmodule"]
    testbench = "\n".join(lines) + "\n"
    stored = store.entry(cache, truth_key(kit, testbench), ".txt") if cache else None
    if stored and stored.is_file():
        printed = stored.read_text()
    else:
        printed = icarus(cell, testbench, kit)
        if stored:
            store.write_atomic(stored, printed)
    return printed_table(cell.name, printed, 2 ** len(cell.inputs))


def truth_key(kit, testbench):
    """Everything that the printed vectors are made from: the tools and their flags, the testbench and the kit's models."""
    return store.digest(environment.part(), testbench, kit.primitives.read_bytes(), kit.verilog.read_bytes())


def icarus(cell, testbench, kit):
    with tempfile.TemporaryDirectory(prefix="truth-") as work:
        bench = Path(work) / "tb.v"
        bench.write_text(testbench)
        try:
            built = subprocess.run(["iverilog", *environment.ICARUS_FLAGS, "-o", "tb.vvp", "-s", "tb", str(bench), str(kit.primitives),
                                    str(kit.verilog)], cwd=work, capture_output=True, text=True, timeout=300)
            if built.returncode != 0:
                raise UpwaveError(f"iverilog could not build the kit model of {cell.name}: {built.stderr[-1500:]}")
            done = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=work, capture_output=True, text=True, timeout=300)
        except FileNotFoundError as error:
            raise UpwaveError(f"{error.filename} is not on PATH") from None
    if done.returncode != 0:
        raise UpwaveError(f"the kit model of {cell.name} did not run in vvp (exit {done.returncode}): {done.stderr[-1500:]}")
    return done.stdout


def function_string(inputs, levels):
    """A sum of products, in Liberty syntax."""
    if all(levels):
        return "1"
    if not any(levels):
        return "0"
    if len(inputs) == 1:
        return f"({inputs[0]})" if levels == [0, 1] else f"(!{inputs[0]})"
    terms = []
    for vector, level in zip(vectors(inputs), levels):
        if level:
            terms.append("&".join(pin if vector[pin] else f"!{pin}" for pin in inputs))
    return "(" + ") | (".join(terms) + ")" if len(terms) > 1 else f"({terms[0]})"


def arcs(inputs, levels):
    """[(pin, sense, side states)] by Boolean difference."""
    found = []
    table = {tuple(vector[pin] for pin in inputs): level for vector, level in zip(vectors(inputs), levels)}
    for index, pin in enumerate(inputs):
        senses, sides = set(), []
        for key, level in table.items():
            if key[index]:
                continue
            high = table[key[:index] + (1,) + key[index + 1:]]
            if high != level:
                senses.add("positive_unate" if high else "negative_unate")
                sides.append({other: key[k] for k, other in enumerate(inputs) if other != pin})
        if senses:
            found.append((pin, senses.pop() if len(senses) == 1 else "non_unate", sides))
    return found


def compare(cell, spice, verilog):
    for output in cell.outputs:
        if spice.get(output) != verilog.get(output):
            raise UpwaveError(f"{cell.name}: output {output} is {spice.get(output)} in ngspice and "
                              f"{verilog.get(output)} in the kit's Verilog model over {cell.inputs}")


def condition(vector):
    """A product term such as A&!SLEEP."""
    return "&".join(pin if level else f"!{pin}" for pin, level in vector.items())


def when(states):
    """The when string of an arc's side states; empty where the cell has no side input."""
    if not states or not states[0]:
        return ""
    terms = [condition(state) for state in states]
    return terms[0] if len(terms) == 1 else "(" + ") | (".join(terms) + ")"


def isolation(inputs, levels, enable_names):
    """{enable, asserted, clamp, data} of an isolation cell, or None.

    The enable is the input named as such in the kit description whose asserted level holds the output
    at one value whatever the other inputs do."""
    table = {tuple(vector[pin] for pin in inputs): level for vector, level in zip(vectors(inputs), levels)}
    for index, pin in enumerate(inputs):
        if pin not in enable_names:
            continue
        for asserted in (0, 1):
            held = {level for key, level in table.items() if key[index] == asserted}
            if len(held) == 1:
                return {"enable": pin, "asserted": asserted, "clamp": held.pop(),
                        "data": [other for other in inputs if other != pin]}
        raise UpwaveError(f"enable pin {pin} holds the output at no level")
    return None
