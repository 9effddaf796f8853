import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

STEPS = 14  # halvings of the search window, 1.6 ns / 2**14 = 0.1 ps
WINDOW = (0.2e-9, 1.8e-9)  # REF source delay searched for the detector's balance
OSC_START = 0.3e-9  # rise of the drive into the last two ring stages
BAND = "0 0 vdd 0 0"  # band 4 (B0 to B4), which runs 700 MHz at tt
STOP = 2.9e-9
DECIDE = 2.8e-9  # Q is read here, well after the latch has resolved
EDGE = 80e-12
STEP = "10p"
CODE_BITS = 7
TRIM_CODE = 2**CODE_BITS - 1

CASES = [("ref0_osc0", 0, 0), ("ref127", TRIM_CODE, 0), ("osc127", 0, TRIM_CODE)]


def supply_voltage(header_text):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        sys.exit("pdmux: no supply voltage in SIGNOFF_VDD or the header")
    return float(match.group(1))


def netlist(vdd):
    lines = [
        "pdmux detector, DTC pair and multiplexer",
        ".include header.spice",
        ".include cells.spice",
        "",
        "VDD vdd 0 {vdd}",
        "",
        "* REFERENCE",
        f"Vref ref_src 0 pulse(0 {vdd} {WINDOW[0]} {EDGE} {EDGE} 4n 20n)",
        "Xref_drive ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        "Xrefbuf vdd 0 ref refb refbuf",
        "Cw_refb refb 0 4f",
        "",
        "* RING OSC EDGE",
        # The ring's last two stages at the band that runs 700 MHz at tt, with a copy of the
        # ring's starve mirror at the DAC's mid-scale current, give OSC the ring's own edge.
        "Iictrl ictrl 0 200u",
        "Xmirror_pd ictrl ictrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        "Xmirror_pm ng ictrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        "Xmirror_nd ng ng 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Cw_ng ng 0 3f",
        "Cw_ictrl ictrl 0 3f",
        f"Vosc osc_src 0 pulse(0 {vdd} {OSC_START} {EDGE} {EDGE} 4n 20n)",
        "Xosc_drive osc_src 0 0 vdd vdd osc_in sky130_fd_sc_hd__buf_2",
        f"Xstage2 vdd 0 osc_in ictrl ng {BAND} s2 ring_core_stage",
        f"Xstage3 vdd 0 s2 ictrl ng {BAND} osc ring_core_stage",
        "Cw_s2 s2 0 1f",
        "Cw_osc osc 0 3f",
        "Xcounter_osc counter_osc osc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "",
        "* MULTIPLEXER",
        "Vsel sel_src 0 0",
        "Xsel_drive sel_src 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2",
        "Xmux vdd 0 refb sel osc out ring_core_mux",
        "Cw_out out 0 3f",
        "",
        "* MULTIPLEXER LOAD",
        # The first ring stage itself, at the same band, the counter's clock inputs lumped into one inverter
        # and the output buffer's first inverter.
        f"Xstage1 vdd 0 out ictrl ng {BAND} stage1_out ring_core_stage",
        "Xcounter_clk_n counter_clk out 0 0 sky130_fd_pr__nfet_01v8 w=1.42 l=0.15 ad=0.41 as=0.41 pd=3.42 ps=3.42",
        "Xcounter_clk_p counter_clk out vdd vdd sky130_fd_pr__pfet_01v8 w=2.34 l=0.15 ad=0.68 as=0.68 pd=5.26 ps=5.26",
        "Xoutbuf_n outbuf_in out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "Xoutbuf_p outbuf_in out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "",
        "* DTC PAIR",
        "Xbias vdd 0 nbias pbias bias",
        "Xdtc_ref vdd 0 nbias refb " + " ".join(f"cr{bit}" for bit in range(CODE_BITS)) + " pdclk dtc",
        "Xdtc_osc vdd 0 nbias osc " + " ".join(f"co{bit}" for bit in range(CODE_BITS)) + " pddata dtc",
        "Cw_pdclk pdclk 0 2f",
        "Cw_pddata pddata 0 2f",
    ]
    lines.append("")
    lines.append("* CODE DRIVERS")
    for side in ("cr", "co"):
        for bit in range(CODE_BITS):
            lines.append(f"V{side}{bit} l{side}{bit} 0 0")
            lines.append(f"Xb{side}{bit} l{side}{bit} 0 0 vdd vdd {side}{bit} sky130_fd_sc_hd__buf_2")
    lines += [
        "",
        "* DETECTOR",
        "Xpd vdd 0 pdclk pddata q qb pd",
        "Xq_n q_load q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
        "Xq_p q_load q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
        "Cw_q q 0 2f",
        "Cw_qb qb 0 2f",
    ]
    return lines


def set_code(side, code, vdd):
    return [f"alter v{side}{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(CODE_BITS)]


def control(vdd):
    half = vdd / 2
    lines = [".control", "set num_threads=1", f"let half = {half}", "let resolve = 0"]
    for name, ref_code, osc_code in CASES:
        lines += set_code("cr", ref_code, vdd) + set_code("co", osc_code, vdd)
        lines.append(f"alter vsel dc={vdd}")

        # BINARY SEARCH
        lines += [
            f"let low = {WINDOW[0]}",
            f"let high = {WINDOW[1]}",
            "let step = 0",
            f"while step < {STEPS}",
            "  let td = (low + high) / 2",
            f"  alter @vref[pulse] = [ 0 {vdd} $&td {EDGE} {EDGE} 4n 20n ]",
            f"  tran {STEP} {STOP}",
            f"  meas tran qend find v(q) at={DECIDE}",
            "  let lower = (v(xpd.om) + v(xpd.op) - abs(v(xpd.om) - v(xpd.op))) / 2",
            "  meas tran tsplit when lower=half fall=1",
            "  meas tran tclk when v(pdclk)=half rise=1",
            "  if tsplit - tclk > resolve",
            "    let resolve = tsplit - tclk",
            "  end",
            "  if qend > half",
            "    let high = td",
            "  else",
            "    let low = td",
            "  end",
            "  destroy all",
            "  let step = step + 1",
            "end",
            "let balance = (low + high) / 2",
            f"echo \"balance {name} $&balance\"",
        ]

        if name == "ref0_osc0":
            # MULTIPLEXER PATHS AT BALANCE
            for sel, label in ((vdd, "inj"), (0, "osc")):
                lines += [
                    f"alter vsel dc={sel}",
                    f"alter @vref[pulse] = [ 0 {vdd} $&balance {EDGE} {EDGE} 4n 20n ]",
                    f"tran {STEP} {STOP}",
                    "meas tran tout when v(out)=half rise=1",
                    "meas tran trefb when v(refb)=half rise=1",
                    "meas tran tosc when v(osc)=half rise=1",
                    "meas tran tclk when v(pdclk)=half rise=1",
                    "meas tran tdata when v(pddata)=half rise=1",
                    f"meas tran rise_refb trig v(refb) val={0.1 * vdd} rise=1 targ v(refb) val={0.9 * vdd} rise=1",
                    f"meas tran rise_osc trig v(osc) val={0.1 * vdd} rise=1 targ v(osc) val={0.9 * vdd} rise=1",
                    f"echo \"path {label} $&tout $&trefb $&tosc $&tclk $&tdata $&rise_refb $&rise_osc\"",
                    "destroy all",
                ]
    lines += ["echo \"resolve $&resolve\"", "echo \"done\"", ".endc", ".end"]
    return lines


def number(text, line):
    try:
        return float(text)
    except ValueError:
        sys.exit(f"pdmux: '{line.strip()}' holds no number")


def parse(log):
    balances, paths, resolve = {}, {}, None
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "resolve":
            resolve = number(fields[1], line)
        elif len(fields) == 3 and fields[0] == "balance":
            balances[fields[1]] = number(fields[2], line)
        elif len(fields) == 9 and fields[0] == "path":
            paths[fields[1]] = [number(value, line) for value in fields[2:]]
    return balances, paths, resolve


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"pdmux: {missing} is not set")
    run_dir.mkdir(parents=True, exist_ok=True)
    header_text = header.read_text()
    for source, name in ((header, "header.spice"), (cells, "cells.spice")):
        if not (run_dir / name).exists() or not (run_dir / name).samefile(source):
            shutil.copyfile(source, run_dir / name)
    vdd = supply_voltage(header_text)

    deck = run_dir / "pdmux.spice"
    deck.write_text("\n".join(netlist(vdd) + [""] + control(vdd)) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / "pdmux.log").write_text(log)
    failed = [line for line in log.splitlines()
              if re.search(r"\berror\b|failed|timestep too small|singular", line, re.IGNORECASE)]
    if result.returncode != 0 or failed or "done" not in log.split():
        print("\n".join(failed[:10]), file=sys.stderr)
        sys.exit(f"pdmux: ngspice failed, see {run_dir / 'pdmux.log'}")

    balances, paths, resolve = parse(log)
    resolution = (WINDOW[1] - WINDOW[0]) / 2**STEPS
    for name, _, _ in CASES:
        if name not in balances:
            sys.exit(f"pdmux: no balance point for {name}")
        if not WINDOW[0] + resolution < balances[name] < WINDOW[1] - resolution:
            sys.exit(f"pdmux: the detector does not flip inside the search window for {name}")
    if set(paths) != {"inj", "osc"}:
        sys.exit("pdmux: multiplexer path runs missing")
    if not resolve:
        sys.exit("pdmux: no latch decision time")

    out_inj, refb_edge, osc_edge, clk_edge, data_edge, rise_refb, rise_osc = paths["inj"]
    out_osc, _, osc_edge_low = paths["osc"][:3]
    offset = out_inj - out_osc
    trim_ref = abs(balances["ref127"] - balances["ref0_osc0"])
    trim_osc = abs(balances["osc127"] - balances["ref0_osc0"])
    figures = {
        "offset_ps": abs(offset) * 1e12,
        "offset_signed_ps": offset * 1e12,
        "trim_ref_ps": trim_ref * 1e12,
        "trim_osc_ps": trim_osc * 1e12,
        "trim_ps": min(trim_ref, trim_osc) * 1e12,
        "dtc_lsb_ps": (trim_ref + trim_osc) / 2 / TRIM_CODE * 1e12,
        "t_mux_inj_ps": (out_inj - refb_edge) * 1e12,
        "t_mux_osc_ps": (out_osc - osc_edge_low) * 1e12,
        "t_dtc_ref_ps": (clk_edge - refb_edge) * 1e12,
        "t_dtc_osc_ps": (data_edge - osc_edge) * 1e12,
        "pd_skew_ps": (data_edge - clk_edge) * 1e12,
        "rise_refb_ps": rise_refb * 1e12,
        "rise_osc_ps": rise_osc * 1e12,
        "pd_resolve_ps": resolve * 1e12,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
