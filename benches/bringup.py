#!/usr/bin/env python3
"""Bring-up of the loop at typical: behavioural stand-ins swapped for transistor blocks one stage at a time.

The stand-ins live here only. The last stage, every block on transistors, is the product's loop bench
(benches/loop.py).
"""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
VDD = 1.2
PERIOD = 1 / 160e6
TARGET = 32 * 160e6

# stages in the order the blocks were swapped in
STAGES = ["behavioural", "pfd", "pump", "oscillator"]

HEADER = f"""naplo bring-up {{stage}}
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerHBT.lib hbt_typ
.lib {MODELS}/cornerDIO.lib dio_tt
.include {CELLS}
.temp 27
.param vdd={VDD}
.options method=trap
vdd vdd 0 {{vdd}}
vref refsource 0 pulse(0 {{vdd}} {{start}} 50p 50p 3.075n 6.25n)
rref refsource ref 200
"""

# digital stand-ins share one set of bridges
DIGITAL = """.model tobit adc_bridge(in_low=0.59 in_high=0.61)
.model toanalog dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p)
.model delayed_and d_and(rise_delay=150p fall_delay=20p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model high d_pullup
"""

PFD = """* tri-state PFD stand-in, 150 ps reset delay
abridge [ref fb] [dref dfb] tobit
aone one high
aup one dref NULL reset_d dup dupb flop
adn one dfb NULL reset_d ddn ddnb flop
areset [dup ddn] reset_d delayed_and
aout [dup dupb ddn ddnb] [up upb dn dnb] toanalog
"""

PUMP = """* pump stand-in: up sinks and dn sources 630 uA at vctrl
bpump vctrl 0 i=630u*(v(up)-v(dn))/1.2
"""

# gate nodes of the tank as the filter's second capacitor, until the tank is in
GATE_NODES = """* varactor gate-node network stand-in: 4.5 pF through 1.25 kohm
xrgate vctrl gates vss rppd w=2e-6 l=9.4e-6 m=1 b=0
xcgate gates vss cap_cmim w=54.7e-6 l=54.7e-6 m=1
"""

# oscillator and divider stand-in: phase in cycles on a 1 F node
VCO = """* oscillator and divide-by-32 stand-in, -250 MHz/V about the preset
bphase 0 phase i=5.12e9-250e6*(v(vctrl)-{vctrl})
cphase phase 0 1
bfb fb 0 v=(time>{enable})*0.6*(1+tanh(30*sin(2*pi*(v(phase)+{offset})/32)))
"""

TRANSISTOR_PFD = """xpfd vdd 0 ref fb up upb dn dnb pe 0 pfdrst naplo_pfd
vpfdrst pfdrst 0 pwl(0 1.2 {release} 1.2 {release_end} 0)
"""
TRANSISTOR_PUMP = """xbias vdd 0 0 ib_cml ib_gate ib_obuf ib_tail icp_ref vpreset naplo_bias
xcp vdd 0 up upb dn dnb icp_ref 0 0 vdd 0 0 vpreset vctrl naplo_cp
"""
TRANSISTOR_VCO = """xcore vdd 0 ct tankp tankn ib_tail 0 naplo_vco_core
xcoil tankp tankn ct 0 naplo_coil
xtank tankp tankn vctrl {bits} 0 naplo_tank
xdiv2 vdd 0 tankp tankn d2ip d2in d2qp d2qn ib_cml 0 naplo_div2cml
xdiv4 vdd 0 d2ip d2in d4 d4clk 0 naplo_div2tspc
xsync vdd 0 d4clk d4 vdd en_s en_sb 0 naplo_sync
xgate vdd 0 tankp tankn d2qp d2qn en_s en_sb gp gn ib_gate 0 naplo_gate
"""
DIVIDER_STANDIN = """* divide-by-32 stand-in on the tank's zero crossings
abridge2 [tankdiff] [dtank] tobit
btankdiff tankdiff 0 v=0.6+v(tankp)-v(tankn)
adiv dtank dfb32 divide
.model divide d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay=20p fall_delay=20p)
afb [dfb32] [fb] toanalog
"""


def compose(stage, start, vctrl, offset, code):
    chosen = STAGES.index(stage)
    parts = [HEADER.replace("{stage}", stage).replace("{start}", f"{start:.6e}"), DIGITAL]
    release = f"{start - 2e-9:.6e}", f"{start - 1.95e-9:.6e}"
    parts.append(TRANSISTOR_PFD.replace("{release}", release[0]).replace("{release_end}", release[1]) if chosen >= 1 else PFD)
    parts.append(TRANSISTOR_PUMP if chosen >= 2 else PUMP)
    parts.append("xlpf vctrl 0 naplo_lpf\n")
    bits = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(5))
    if chosen >= 3:
        parts.append(TRANSISTOR_VCO.replace("{bits}", bits))
        parts.append(DIVIDER_STANDIN)
    else:
        parts.append(GATE_NODES.replace("vss", "0"))
        parts.append(VCO.replace("{vctrl}", f"{vctrl:g}").replace("{offset}", f"{offset:.6f}").replace("{enable}", f"{start - 1e-9:.6e}"))
    return "".join(parts)


def netlists():
    text = [(ROOT / "blocks" / "naplo_coil.spice").read_text()]
    for path in sorted((ROOT / "build" / "netlist").glob("*.spice")):
        text.append(path.read_text())
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("stage", choices=STAGES)
    parser.add_argument("--vctrl", type=float, default=0.6, help="preset tuning voltage")
    parser.add_argument("--code", type=int, default=16, help="band code")
    parser.add_argument("--start", type=float, default=10e-9, help="first reference edge")
    parser.add_argument("--error", type=float, default=200e-12, help="initial phase error of the stand-in divider")
    parser.add_argument("--cycles", type=int, default=200, help="reference cycles simulated")
    parser.add_argument("--folder", default="build/bringup")
    args = parser.parse_args()

    folder = ROOT / args.folder / args.stage
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlists())
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))
    stop = args.start + args.cycles * PERIOD
    # the stand-in's first feedback edge lands the given error after the reference's mid-swing
    first = args.start + 25e-12 + args.error
    offset = 32 * np.ceil(TARGET * first / 32) - TARGET * first
    deck = compose(args.stage, args.start, args.vctrl, offset, args.code)
    deck += f'.include "{folder / "cells.spice"}"\n'
    deck += f".ic v(vctrl)={args.vctrl} v(xlpf.mid)={args.vctrl}"
    deck += " v(tankp)=0.61 v(tankn)=0.59\n" if STAGES.index(args.stage) >= 3 else " v(phase)=0\n"
    deck += ".save v(ref) v(fb) v(vctrl)" + (" v(tankp) v(tankn)" if STAGES.index(args.stage) >= 3 else " v(phase)") + " i(vdd)\n"
    step = 1 / TARGET / 50 if STAGES.index(args.stage) >= 3 else 20e-12
    deck += f".tran {step / 4:.4e} {stop:.6e} 0 {step:.4e}\n.end\n"
    (folder / "deck.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(folder / "deck.log", "w") as log:
        environment = dict(os.environ, PDK="ihp-sg13g2")
        subprocess.run(["ngspice", "-b", "-r", "deck.raw", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       env=environment, check=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    vectors = waveform.read_raw(folder / "deck.raw")
    time = vectors["time"]
    reference = waveform.crossings(time, waveform.vector(vectors, "ref"), VDD / 2)
    feedback = waveform.crossings(time, waveform.vector(vectors, "fb"), VDD / 2)
    times, errors = waveform.phase_errors(reference, feedback, PERIOD)
    if "v(tankp)" in vectors:
        output = waveform.crossings(time, vectors["v(tankp)"] - vectors["v(tankn)"], 0.0)
    else:
        output = np.interp(np.arange(np.ceil(vectors["v(phase)"][0]), vectors["v(phase)"][-1]), vectors["v(phase)"], time)
    result = waveform.judge_lock(times, errors, output, TARGET)
    np.savetxt(folder / "phase_error.csv", np.column_stack([times - times[0], errors]), delimiter=",",
               header="time_s,phase_error_s", comments="")
    print(f"stage = {args.stage}")
    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"settled_error_ps = {result.mean_error * 1e12:.2f}")
    print(f"settled_spread_ps = {result.spread * 1e12:.2f}")
    print(f"frequency_error_ppm = {result.frequency_ppm:.2f}")
    print(f"lock_time_us = {result.lock_time * 1e6:.3f}")
    print(f"vctrl_final_v = {waveform.vector(vectors, 'vctrl')[-1]:.4f}")
    print(f"cpu_s = {cpu:.0f}")
    print(f"locked = {int(result.locked)}")


if __name__ == "__main__":
    main()
