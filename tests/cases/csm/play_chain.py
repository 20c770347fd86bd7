"""Plays the chains of chain.toml on the extracted netlists at one corner and prints each one's delays and slews,
with the extremes of clkbufkapwr_4's inner node.

Run from the project's root after `upwave library`:
    .venv/bin/python tests/cases/csm/play_chain.py [CORNER]
"""
import os
import sys
from pathlib import Path

from upwave import UpwaveError, cli, kit as kits, ngspice, playback, store

BUILD = Path("build")
CHAINS = Path("tests/cases/csm/chain.toml")
PROBES = {"sky130_fd_sc_hd__lpflow_clkbufkapwr_4": ["a_27_47#"]}


def main(corner_name="tt_025C_1v80"):
    data = cli.config(cli.CONFIG)
    kit = kits.load(data["kit"])
    corner = kit.corner(corner_name)
    store.lock(BUILD)
    runner = ngspice.Runner(BUILD, jobs=int(os.environ.get("UPWAVE_JOBS", 0)) or None, log=lambda text: None)
    chains = playback.load_chains(CHAINS, data["cells"], data["csm"]["drivers"])
    names = sorted({name for chain in chains for name in chain.cells})
    files = {name: BUILD / "extracted" / f"{name}.spice" for name in names}
    drivers = playback.drivers(kit, sorted({chain.driver for chain in chains} - {playback.RESISTOR}), BUILD / "extracted",
                               BUILD)
    models = playback.models(kit, corner, BUILD, [*files.values(), *(driver.cell.netlist for driver in drivers.values())])
    before = runner.stats.cpu, runner.stats.seconds, runner.stats.processes
    results = playback.run_chain(runner, kit, corner, chains, files, models, probes=PROBES)
    cpu, seconds, ran = (now - then for now, then in zip((runner.stats.cpu, runner.stats.seconds, runner.stats.processes), before))
    print(f"chains at {corner.name}: {len(chains)} in one deck, "
          + (f"ngspice {seconds:.1f} s wall, {cpu:.1f} s CPU" if ran else "taken from the deck cache"))
    for one in results:
        print(f"{one['name']}: pin slew {one['in_slew'] * 1e12:.2f} ps, delay {one['delay'] * 1e12:.2f} ps, "
              f"output slew {one['out_slew'] * 1e12:.2f} ps")
        for stage in one["stages"]:
            probes = "".join(f", {probe} {low:.3f} to {high:.3f} V" for probe, (low, high) in stage["probes"].items())
            print(f"  {stage['cell'].split('__')[-1]:<16}{stage['edge']:>5}  delay {stage['delay'] * 1e12:8.2f} ps  "
                  f"slew {stage['out_slew'] * 1e12:8.2f} ps  output {stage['out_min']:.3f} to {stage['out_max']:.3f} V{probes}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except UpwaveError as error:
        print(f"play_chain: {error}", file=sys.stderr)
        sys.exit(1)
