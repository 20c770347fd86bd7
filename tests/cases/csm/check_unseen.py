"""Plays every case of unseen.toml back on the extracted netlists, one deck a cell and pin, and checks each case's
target and grid places at tt; at another corner it prints the places on that corner's grid and checks nothing.

Run from the project's root after `upwave library`:
    .venv/bin/python tests/cases/csm/check_unseen.py [CORNER]
"""
import json
import os
import sys
from pathlib import Path

from upwave import UpwaveError, cells, cli, kit as kits, ngspice, playback, store

BUILD = Path("build")
PLACED = "tt_025C_1v80"


def main(corner_name=PLACED):
    data = cli.config(cli.CONFIG)
    csm = data["csm"]
    kit = kits.load(data["kit"])
    corner = kit.corner(corner_name)
    store.lock(BUILD)
    runner = ngspice.Runner(BUILD, jobs=int(os.environ.get("UPWAVE_JOBS", 0)) or None, log=lambda text: None)
    cases = playback.load_cases(csm["cases"], csm["cells"], csm["drivers"])
    failed = []
    for cell_name in csm["cells"]:
        cell = cells.load(kit, cell_name, BUILD / "extracted")
        dut = BUILD / "extracted" / f"{cell_name}.spice"
        source = BUILD / "char" / corner.name / f"{cell_name}.json"
        if not source.is_file():
            raise UpwaveError(f"{cell_name} at {corner.name} has no characterisation record {source}")
        record = json.loads(source.read_text())
        for pin, mine in playback.by_pin(playback.for_cell(cases, cell_name), cell).items():
            drivers = playback.drivers(kit, sorted({case.driver for case in mine} - {playback.RESISTOR}), BUILD / "extracted",
                                       BUILD)
            models = playback.models(kit, corner, BUILD, [dut, *(driver.cell.netlist for driver in drivers.values())])
            before = runner.stats.cpu, runner.stats.seconds, runner.stats.processes
            results = playback.run(runner, kit, corner, cell_name, dut, mine, models, pin=pin)
            cpu, seconds, ran = (now - then for now, then in zip((runner.stats.cpu, runner.stats.seconds, runner.stats.processes), before))
            side = ", ".join(f"{port}={level}" for port, level in results[0]["side"].items())
            print(f"{cell_name} {pin} to {cell.outputs[0]}{f' ({side})' if side else ''} at {corner.name}: {len(mine)} cases, "
                  + (f"ngspice {seconds:.1f} s wall, {cpu:.1f} s CPU" if ran else "taken from the deck cache"))
            print(f"{'case':<44}{'driver':>10}{'edge':>6}{'load fF':>9}{'pin ps':>9}{'delay ps':>10}{'out ps':>9}"
                  f"{'pin V':>16}{'out V':>16}{'Q/V 20-80 fF':>14}{'slew':>9}{'load':>9}")
            for one in results:
                where = playback.places(one, record)
                print(f"{one['name']:<44}{one['driver'].split('__')[-1]:>10}{one['edge']:>6}{one['load'] * 1e15:>9.3g}"
                      f"{one['in_slew'] * 1e12:>9.2f}{one['delay'] * 1e12:>10.2f}{one['out_slew'] * 1e12:>9.2f}"
                      f"{one['pin_min']:>8.3f}{one['pin_max']:>8.3f}{one['out_min']:>8.3f}{one['out_max']:>8.3f}"
                      f"{one['charge_cap']['20_80'] * 1e15:>14.3f}{where['slew']:>9}{where['load']:>9}")
            if corner.name == PLACED:
                failed += playback.misses(results, record)
            print()
    if failed:
        raise UpwaveError("cases off their target or grid place:\n" + "\n".join(failed))


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except UpwaveError as error:
        print(f"check_unseen: {error}", file=sys.stderr)
        sys.exit(1)
