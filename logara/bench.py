"""Logara's benches, one sub-command a bench: python3 -m logara.bench BENCH.

Each bench reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes plain ngspice decks in
$SIGNOFF_DIR, prints `name = number` lines and exits non-zero when a simulation fails.
Benches share no results and keep no cache. Every bench ends with its seconds, its decks'
ngspice CPU seconds and their circuit time.
"""
from __future__ import annotations

import importlib
import json
import math
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from logara import drive, spice
from logara.spice import Ctx, SimError

# The block benches: chains of parts (module:function), the chains side by side within the
# bench's two ngspice runs at once. A later part of a chain reads the earlier parts' results.
# `blocks` holds the figures the specification's block rows read (every corner and every
# mismatch sample); each other bench is one block's own figures, at the corners only.
BLOCK_BENCHES = {
    "blocks": (["dco:blocks", "outbuf:duty"], ["dtc:blocks"]),
    "dco": (["dco:detail"],),
    "dtc": (["dtc:rows"],),
    "dtc_detail": (["dtc:detail"],),
    "mmd": (["mmd:run"],),
    "bbpd": (["bbpd:run"],),
    "outbuf": (["outbuf:detail"],),
}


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
        name, func = part.split(":")
        module = importlib.import_module(f"logara.part_{name}")
        figures = getattr(module, func)(ctx, results)
        _print(figures)
        results.update(figures)
        print(f"# part {part} took {time.time() - t0:.1f} s", flush=True)
    return results


def block_bench(ctx: Ctx, name: str) -> None:
    results: dict[str, float] = {}
    drive.for_bench(ctx, results)      # measured once, before the chains share it
    chains = BLOCK_BENCHES[name]
    with ThreadPoolExecutor(max_workers=len(chains)) as pool:
        futs = [pool.submit(_chain, ctx, c, dict(results)) for c in chains]
        for fut in futs:
            results.update(fut.result())
    # the data parts hand on (tuning table and the like), kept beside the run for the plots
    data = {k: v for k, v in results.items() if k.startswith("_")}
    (ctx.dir / f"{name}_data.json").write_text(json.dumps(data, indent=1, default=_plain))


def costs(t0: float) -> dict[str, float]:
    """The bench's own seconds, its CPU with every process it started, what its ngspice runs
    took and how long they waited for a free core."""
    c = spice.deck_costs()
    cpu = sum(r.ru_utime + r.ru_stime for r in (resource.getrusage(resource.RUSAGE_SELF),
                                               resource.getrusage(resource.RUSAGE_CHILDREN)))
    return {"bench_seconds": time.time() - t0, "bench_cpu_s": cpu, "bench_decks": c["decks"],
            "bench_ngspice_cpu_s": c["ngspice_cpu_s"], "bench_circuit_ns": c["circuit_ns"],
            "bench_core_wait_s": c["core_wait_s"]}


def main(argv: list[str]) -> int:
    names = sorted(BLOCK_BENCHES) + ["loop", "model", "logic"]
    if len(argv) != 1 or argv[0] not in names:
        print(f"usage: python3 -m logara.bench {{{'|'.join(names)}}}", file=sys.stderr)
        return 2
    name = argv[0]
    t0 = time.time()
    try:
        if name in BLOCK_BENCHES:
            block_bench(Ctx.from_env(), name)
        elif name == "loop":
            from logara import loop
            _print(loop.run(Ctx.from_env()))
        elif name == "model":
            from logara import model
            _print(model.run(Ctx.from_env()))
        else:
            from logara import logic
            _print(logic.run())
        _print(costs(t0))
    except SimError as err:
        print(f"bench {name} failed: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
