"""The project's plots in doc/plots/, made from the records that the benches leave behind.

python3 -m logara.plots tuning BLOCKS_DATA_JSON [TITLE]  DCO tuning curve (blocks bench, tt)
python3 -m logara.plots lock LOOP_DIR [TITLE]        lock transients of a loop bench run
(LOOP_DIR holds the bench's run folders: settle/ with the model's record, tr/ or full/ with loop.txt)
python3 -m logara.plots reset MODEL_DIR [TITLE]      lock from reset, the model bench's lock run
python3 -m logara.plots step LOOP_DIR [TITLE]        the transistor run's step against the model's
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from logara import loop, loopdeck, measure, model  # noqa: E402
from logara.spice import ROOT  # noqa: E402

OUT = ROOT / "doc/plots"


def tuning_curve(src: Path, title: str, out: Path = OUT / "dco_tuning_tt.png") -> None:
    data = json.loads(src.read_text())
    per = np.array(data["_dco_band_period_ns"], dtype=float)
    f = 1e3 / per
    fig, ax = plt.subplots(figsize=(5, 3), dpi=100)
    ax.plot(np.arange(len(f)), f, "o-", ms=3)
    ax.axhspan(400, 600, color="0.9", label="400-600 MHz")
    ax.set_xlabel("coarse band (fine codes at mid)")
    ax.set_ylabel("frequency (MHz)")
    ax.set_title(title, fontsize=9)
    ax.legend(loc="upper right", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def timing_errors(record: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Reference cycle index, detector timing error (ps) and the lock flag, from one run."""
    c = loopdeck.read_record(record)
    vdd = float(np.max(c["v(ref)"]))
    ref = measure.crossings(c["time"], c["v(ref)"], vdd / 2, "rise")
    ck = measure.crossings(c["time"], c["v(ck)"], vdd / 2, "rise")
    idx, err = loop.judged_errors(ref, ck)
    lk = np.interp(ref[idx] + 1e-9, c["time"], c["v(locked)"]) > vdd / 2
    return idx - idx[0], err * 1e12, lk


def model_timing_errors(folder: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """The same from a run of the model's deck (the settling runs): its record and trace."""
    rec = model.read_record(folder / "model.txt")
    tr = model.read_trace((folder / f"{folder.name}.log").read_text(errors="replace"))
    e = -model.timing_errors(rec, tr["t"])
    ok = np.flatnonzero((tr["en"] > 0.5) & (np.abs(e) < loop.REF_PERIOD / 4))
    if not ok.size:
        raise SystemExit(f"no judged edge in {folder}")
    return ok - ok[0], e[ok] * 1e12, tr["locked"][ok] > 0.5


def lock_transients(folder: Path, title: str, out: Path = OUT / "lock_transient_tt.png") -> None:
    runs = [(n, folder / n) for n in ("settle", "settle_plus", "settle_minus", "tr", "full")]
    runs = [(n, p) for n, p in runs if (p / "loop.txt").exists() or (p / "model.txt").exists()]
    if not runs:
        raise SystemExit(f"no loop records under {folder}")
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    for name, path in runs:
        if (path / "loop.txt").exists():
            k, e, lk = timing_errors(path / "loop.txt")
        else:
            k, e, lk = model_timing_errors(path)
            name += " (model)"
        line, = ax.plot(k, e, ".-", ms=3, lw=0.8, label=name)
        if lk.any():
            ax.axvline(k[np.argmax(lk)], color=line.get_color(), ls=":", lw=0.8)
    ax.axhline(0, color="0.6", lw=0.5)
    ax.set_xlabel("reference cycle from the first detector edge (dotted: lock flag)")
    ax.set_ylabel("ck - ref (ps)")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7, ncol=3)
    fig.tight_layout()
    fig.savefig(out)


def lock_from_reset(folder: Path, title: str, out: Path = OUT / "lock_from_reset_tt.png") -> None:
    """The model bench's lock run: the ring's frequency and the detector's timing error from
    reset, with the lock flag."""
    rec = model.read_record(folder / "lock" / "model.txt")
    tr = model.read_trace((folder / "lock" / "lock.log").read_text(errors="replace"))
    t0 = rec["time"][0]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    tp = rec["v(tp)"]
    ok = tp > 0.5                  # ns: the logic has set the period
    a1.plot((rec["time"][ok] - t0) * 1e6, 1e3 / tp[ok], lw=0.8)
    a1.axhline(468.75, color="0.6", lw=0.5)
    a1.set_ylabel("ring (MHz)")
    run = tr["en"] > 0.5
    e = model.timing_errors(rec, tr["t"]) * 1e12
    e = np.where(run, np.clip(e, -1000, 1000), np.nan)
    a2.plot((tr["t"] - t0) * 1e6, e, ".", ms=1.5)
    lk = tr["locked"] > 0.5
    if lk.any():
        for a in (a1, a2):
            a.axvline((tr["t"][np.argmax(lk)] - t0) * 1e6, color="C3", ls=":", lw=0.8)
    a2.set_ylabel("timing error (ps)")
    a2.set_xlim(0, min(20.0, (tr["t"][-1] - t0) * 1e6))
    a2.set_xlabel("time from the start of the run (us; dotted: lock flag)")
    a1.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


def figures(log: Path) -> dict[str, float]:
    """The `name = number` lines a bench printed."""
    out = {}
    for ln in log.read_text().splitlines():
        name, eq, value = ln.partition(" = ")
        if eq:
            out[name.strip()] = float(value)
    return out


def step_response(folder: Path, title: str, out: Path = OUT / "step_model_tt.png") -> None:
    """The loop bench's transistor run and the model (nominal and Kp doubled) on the same step,
    in the detector's frame, from the figures the bench printed."""
    f = figures(folder / "command.log")
    ks = sorted(int(m.group(1)) for m in map(re.compile(r"tr_error_(\d+)_ps$").match, f) if m)
    if not ks or "model_offset_ps" not in f:
        raise SystemExit(f"no transistor run and model figures in {folder / 'command.log'}")
    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    ax.plot(ks, [f[f"tr_error_{k}_ps"] - f["model_offset_ps"] for k in ks], "o-", ms=3, label="transistors")
    for tag, name in (("model", "model"), ("model_kp2", "model, Kp doubled")):
        km = [k for k in ks if f"{tag}_e_{k}_ps" in f]
        ax.plot(km, [f[f"{tag}_e_{k}_ps"] for k in km], ".--", ms=3, lw=0.8, label=name)
    ax.axvline(loop.K_STEP, color="0.6", ls=":", lw=0.8)
    ax.axhline(0, color="0.6", lw=0.5)
    ax.set_xlabel("reference cycle from the start (dotted: the step's first edge)")
    ax.set_ylabel("timing error less detector offset (ps)")
    agree = f.get("model_error_pct")
    ax.set_title(title + (f"; agreement {agree:.1f} %" if agree is not None else ""), fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)


def main(argv: list[str]) -> int:
    OUT.mkdir(parents=True, exist_ok=True)
    if len(argv) >= 2 and argv[0] == "tuning":
        tuning_curve(Path(argv[1]), argv[2] if len(argv) > 2 else "DCO tuning curve, tt (blocks bench)")
    elif len(argv) >= 2 and argv[0] == "lock":
        title = argv[2] if len(argv) > 2 else "Loop bench at 468.75 MHz, tt"
        out = OUT / (argv[3] if len(argv) > 3 else "lock_transient_tt.png")
        lock_transients(Path(argv[1]), title, out)
    elif len(argv) >= 2 and argv[0] == "step":
        step_response(Path(argv[1]), argv[2] if len(argv) > 2 else "Phase step at gear 3, tt")
    elif len(argv) >= 2 and argv[0] == "reset":
        lock_from_reset(Path(argv[1]), argv[2] if len(argv) > 2 else "Lock from reset (model), tt")
    else:
        print(__doc__, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
