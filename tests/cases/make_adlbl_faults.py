"""Writes the ADLBL's planted-fault netlists (adlbl_*.cdl beside this file) from the hand-written schematic:
each is the schematic line for line but for its fault, so they follow the schematic when it changes.
Run `python tests/cases/make_adlbl_faults.py` after editing the schematic; tests/test_10_adlbl_bench.py
checks that each case differs from the schematic only by its stated change."""

from __future__ import annotations

from pathlib import Path

from abrail.verification.adlbl_faults import COMPLETION_ZF_GATES  # every completion gate that ZF drives

HERE = Path(__file__).resolve().parent
SCHEMATIC = HERE.parents[1] / "src" / "abrail" / "netlists" / "cells" / "abrail_adlbl_buf_1.cdl"

LEAK = {"high": "VDD", "low": "VSS"}


def _body() -> list[str]:
    text = SCHEMATIC.read_text()
    return text[text.index(".SUBCKT"):].splitlines()


def _gate_to(lines: list[str], devices: tuple[str, ...], net: str) -> list[str]:
    out = []
    for ln in lines:
        w = ln.split()
        if w and w[0] in devices:
            w[2] = net
            ln = " ".join(w)
        out.append(ln)
    return out


def _float(lines: list[str], net: str, level: str) -> list[str]:
    i = next(k for k, ln in enumerate(lines) if ln.startswith(".ENDS"))
    return lines[:i] + [f"Cfloat {net} VSS 0.2f", f"Rleak {net} {LEAK[level]} 1G"] + lines[i:]


def cases() -> dict[str, str]:
    body = _body()
    out = {}
    for level in ("high", "low"):
        out[f"adlbl_completion_cut_{level}"] = (
            "* Planted fault, written for the ADLBL bench test: abrail_adlbl_buf_1 with the completion's ZF input\n"
            f"* cut. The four gates that ZF drives in the completion ({', '.join(COMPLETION_ZF_GATES)}) go to a new\n"
            f"* net ZFcut, which floats: 0.2 fF to VSS and a 1 GOhm leak to {LEAK[level]}, so the simulator's operating\n"
            f"* point (and the slow leak) leaves the cut gates {level}.\n",
            _float(_gate_to(body, COMPLETION_ZF_GATES, "ZFcut"), "ZFcut", level))
        out[f"adlbl_pass_cut_{level}"] = (
            "* Planted fault, written for the ADLBL bench test: abrail_adlbl_buf_1 with the pass transistor's gate\n"
            "* contact gone. MN_pass_C's gate goes to a new net LAckcut, which floats: 0.2 fF to VSS and a 1 GOhm\n"
            f"* leak to {LEAK[level]}, so the simulator's operating point (and the slow leak) leaves the cut gate "
            f"{level}.\n",
            _float(_gate_to(body, ("MN_pass_C",), "LAckcut"), "LAckcut", level))
    swapped = []
    for ln in body:
        w = ln.split()
        if w and w[0] in ("MN_pdn_T", "MN_pdn_F"):
            w[2] = {"sT": "sF", "sF": "sT"}[w[2]]
            ln = " ".join(w)
        swapped.append(ln)
    out["adlbl_inverting_pdn"] = (
        "* Planted fault for the ADLBL bench test: abrail_adlbl_buf_1 with the pull-down gates swapped (MN_pdn_T\n"
        "* gated by sF, MN_pdn_F by sT), which turns the buffer into an inverter while every handshake still\n"
        "* completes.\n", swapped)
    ex = []
    for ln in body:
        if ln.startswith("M"):
            ln = " ".join({"ZT": "ZF", "ZF": "ZT"}.get(w, w) for w in ln.split())
        ex.append(ln)
    out["adlbl_outputs_swapped"] = (
        "* Planted fault, written for the ADLBL bench test: abrail_adlbl_buf_1 with its outputs exchanged inside\n"
        "* the cell (every ZT connection on ZF and the other way round), the port list unchanged, as an\n"
        "* extraction of a layout with the ZT and ZF pin labels swapped would read.\n", ex)
    tail = "* Everything else is the schematic, line for line (tests/test_10_adlbl_bench.py checks that).\n"
    return {name: head + tail + "\n".join(lines) + "\n" for name, (head, lines) in out.items()}


if __name__ == "__main__":
    for name, text in cases().items():
        (HERE / f"{name}.cdl").write_text(text)
        print(HERE / f"{name}.cdl")
