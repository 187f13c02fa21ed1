"""Logara's benches, one sub-command a bench: python3 -m logara.bench BENCH.

Each bench reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes plain ngspice decks in
$SIGNOFF_DIR, prints `name = number` lines and exits non-zero when a simulation fails.
Benches share no results and keep no cache.
"""
from __future__ import annotations

import importlib
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from logara import drive
from logara.spice import Ctx, SimError

# two chains side by side, within the bench's two ngspice runs at once (logara/spice.py): the
# outbuf and mmd parts read the dco part's results; the converter and the detector only the driver
BLOCK_CHAINS = (["dco", "outbuf", "mmd"], ["dtc", "bbpd"])


def _print(figures: dict[str, float]) -> None:
    for key, value in figures.items():
        if key.startswith("_"):
            continue  # data a part hands to later parts of the same bench run, not a figure
        if value is None or (isinstance(value, float) and not math.isfinite(value)):
            raise SimError(f"figure {key} was not measured")
        print(f"{key} = {value:.6g}", flush=True)


def _plain(value):
    """numpy arrays and scalars as plain JSON values."""
    tolist = getattr(value, "tolist", None)
    if tolist is None:
        raise TypeError(f"cannot write {type(value).__name__} as JSON")
    return tolist()


def _chain(ctx: Ctx, parts: list[str], results: dict) -> dict:
    for part in parts:
        t0 = time.time()
        module = importlib.import_module(f"logara.part_{part}")
        figures = module.run(ctx, results)
        _print(figures)
        results.update(figures)
        print(f"# part {part} took {time.time() - t0:.1f} s", flush=True)
    return results


def blocks(ctx: Ctx) -> None:
    wanted = os.environ.get("LOGARA_PARTS")
    chains = [[p for p in c if not wanted or p in wanted.split(",")] for c in BLOCK_CHAINS]
    results: dict[str, float] = {}
    drive.for_bench(ctx, results)      # measured once, before the chains share it
    with ThreadPoolExecutor(max_workers=len(chains)) as pool:
        futs = [pool.submit(_chain, ctx, c, dict(results)) for c in chains if c]
        for fut in futs:
            results.update(fut.result())
    # the data parts hand on (tuning table and the like), kept beside the run for the plots
    data = {k: v for k, v in results.items() if k.startswith("_")}
    (ctx.dir / "blocks_data.json").write_text(json.dumps(data, indent=1, default=_plain))


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python3 -m logara.bench {blocks|loop|model|logic}", file=sys.stderr)
        return 2
    name = argv[0]
    try:
        if name == "blocks":
            blocks(Ctx.from_env())
        elif name == "loop":
            from logara import loop
            _print(loop.run(Ctx.from_env()))
        elif name == "model":
            from logara import model
            _print(model.run(Ctx.from_env()))
        elif name == "logic":
            from logara import logic
            _print(logic.run())
        else:
            print(f"unknown bench {name}", file=sys.stderr)
            return 2
    except SimError as err:
        print(f"bench {name} failed: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
