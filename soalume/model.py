"""Verilog-A model against the transistors, run as the command of the model bench.

Block simulations at the corner give the model its parameters: copy gains and the mirror's time
constant from one front end, threshold ratio, trim step and hysteresis from the core, and offset from
one comparator. The model's trip ratio of channel 0 is then set against the transistors' trip ratio
of the whole analog section at the same corner, and the model's decision delay is taken with the
delay bench's stimulus.
"""

import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, crossings, decision_delays, read_wrdata, sweep_trips, trip_ratio, worst
from .trim import IMEAN, STEP, Window, deck, environment, follow, simulate, window_trips

OSDI = Path("build/model/soalume.osdi")
CODE = 7

BIAS = """.include {root}/benches/lib/fixture.sp
vsupply supply 0 {{vdd}}
rsupply supply vdd 0.5
xpd pd pin_drive level=0
xreference vdd iref iref_source iref=1u
xbias vdd 0 iref pd pda pdb vbn vbp vbpc vbnc ifloor bias_ok soalume_bias
vfloor ifloor 0 {{vdd/2}}
"""

CORE = """xcore vdd 0 sum mt0 mt1 mt2 mt3 mt4 mt5 mt6 mt7 href tmr vbnc
+ trim0 trim1 trim2 trim3 pda soalume_core
vtrim0 trim0 0 {{vdd}}
vtrim1 trim1 0 {{vdd}}
vtrim2 trim2 0 {{vdd}}
vtrim3 trim3 0 0
vt0 t0 0 {{vdd/2}}
vh0 h0 0 {{vdd/2}}
vtmr tmr 0 {{vdd/2}}
vothers others 0 {{vdd/2}}
""" + "".join(f"xthreshold{k} vdd 0 t{k} mt{k} vbnc href h{k} soalume_threshold\n" for k in range(8)) + "".join(
    f"rt{k} t{k} others 1\nrh{k} h{k} others 1\n" for k in range(1, 8))

FRONT_END = """* front end: copy gains and mirror settling
{bias}{core}
xdiode in 0 pd_model iph=0
ilight in 0 pwl(0 1u 20u 1u 20.01u 1.2u)
xamplifier vdd 0 in gate vbp soalume_rgcamp
xinput vdd 0 in gate c1 c2 vbpc vbn pda pdb soalume_input
vcopy1 c1 0 {{vdd/2}}
vcopy2 c2 sum 0
isum 0 sum 7u
.control
tran 5n 30u
wrdata {folder}/front_end.dat i(vcopy1) i(vcopy2)
.endc
.end
"""

CORE_CODES = """* core: threshold ratio for every code, and the hysteresis copy
{bias}{core}
isum 0 sum 8u
.control
set appendwrite
{codes}
.endc
.end
"""

# Node C is loaded as in the channel: the threshold cascode sinks the core's mirror current and H is sunk
# by the channel's hysteresis copy, so the switch carries its real current while OUT is low and its leakage
# while OUT is high. An ideal sink on C left the node undefined below the threshold, and the sweep jumped
# branches at ss_cold. The offset is the falling trip over the threshold current that vt0 senses.
COMPARE = """* comparator: offset of node C
{bias}{core}
isum 0 sum 8u
xcompare vdd 0 c h0 out vbn vbp pda pdb soalume_compare
cwire_h h0 0 2f
cwire_c c 0 5f
isource 0 c 1u
.control
{follow}
dc isource 0.98u 1.02u 0.1n
wrdata {folder}/compare_up.dat v(out) i(vt0)
dc isource 1.02u 0.98u -0.1n
wrdata {folder}/compare_down.dat v(out) i(vt0)
.endc
.end
"""

# The model is swept in DC like the transistors (the trim bench's corner check), so both give the static
# trip and no ramp's lag enters the agreement.
MODEL = """* Verilog-A model: channel 0 sweeps against seven channels at the mean
{card}
.temp {temp:g}
nmodel in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 0 soalume
vsense0 in0 light0 0
vsweep sweep 0 0
bphoto0 light0 0 i={imean:g}*({low:.6f}+{span2:.6f}*(1-abs(1-v(sweep))))
""" + "".join(f"ilight{k} in{k} 0 {IMEAN:g}\n" for k in range(1, 8)) + """.control
pre_osdi {osdi}
{follow}
dc vsweep 0 2 {step_size:g}
let ratio = 8*i(vsense0)/(i(vsense0)+{rest:g})
wrdata {data} ratio v(out0)
.endc
.end
"""

# the delay bench's stimulus on channel 3
DELAY = """* Verilog-A model: channel 3 steps from 0.8 to 1.2 times the mean and back
{card}
.temp {temp:g}
nmodel in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 0 soalume
vsense3 in3 light3 0
ilight3 light3 0 pwl(0 {low:g} 7u {low:g} 7.01u {high:g} 10u {high:g} 10.01u {low:g})
""" + "".join(f"ilight{k} in{k} 0 {IMEAN:g}\n" for k in (0, 1, 2, 4, 5, 6, 7)) + """.control
pre_osdi {osdi}
tran 2n 13u 0 10n
wrdata {data} i(vsense3) v(out3)
.endc
.end
"""

PARAMETERS = ("gain1", "gain2", "average", "step_pct", "hysteresis_pct", "offset_pct", "tau_us")

# the trim bench's corner check, about code 7's nominal trip
WINDOW = Window(7, 1.0, 0.025)


def front_end(folder):
    data = read_wrdata(folder / "front_end.dat", ["time", "copy1", "copy2"])
    time, copy1, copy2 = data["time"], np.abs(data["copy1"]), np.abs(data["copy2"])
    before = time < 19.9e-6
    gain1 = float(copy1[before][-1] / 1e-6)
    gain2 = float(copy2[before][-1] / 1e-6)
    start, final = copy1[before][-1], copy1[-1]
    if not final > start:
        raise MeasureError("copy 1 does not follow the light step")
    settled = crossings(time, copy1, start + 0.632 * (final - start), 1)
    settled = settled[settled > 20e-6]
    if settled.size == 0:
        raise MeasureError("copy 1 never reaches 63 % of its step")
    return gain1, gain2, float(settled[0] - 20e-6)


def core(folder):
    data = read_wrdata(folder / "core.dat", ["sweep", "threshold", "hysteresis"])
    if data["threshold"].size != 16:
        raise MeasureError(f"core.dat holds {data['threshold'].size} codes, not 16")
    ratio = np.abs(data["threshold"]) / 1e-6
    codes = np.arange(16) - CODE
    slope, intercept = np.polyfit(codes, 1.0 / ratio, 1)
    average = 1.0 / intercept
    step = slope * average
    hysteresis = float(abs(data["hysteresis"][CODE]) / abs(data["threshold"][CODE]))
    return float(average), float(step), hysteresis


def compare(folder, vdd):
    """Comparator offset as a share of the threshold, from the falling trip, where the switch is open.

    The threshold current that vt0 senses steps when node C snaps, so each trip is divided by the
    threshold on the branch that the output leaves, at the last point before its edge.
    """
    up = read_wrdata(folder / "compare_up.dat", ["sweep", "out", "threshold"])
    down = read_wrdata(folder / "compare_down.dat", ["sweep", "out", "threshold"])
    sweep = np.concatenate([up["sweep"], down["sweep"]])
    output = np.concatenate([up["out"], down["out"]])
    threshold = np.abs(np.concatenate([up["threshold"], down["threshold"]]))
    if not np.all(threshold > 0):
        raise MeasureError("the threshold carries no current")
    order = np.arange(sweep.size, dtype=float)
    trips = trip_ratio(order, sweep, output, 0.5 * vdd)
    rise = int(crossings(order, output, 0.5 * vdd, 1)[0])
    fall = int(crossings(order, output, 0.5 * vdd, -1)[0])
    rising, falling = trips.rising / threshold[rise], trips.falling / threshold[fall]
    if not rising > falling:
        raise MeasureError("the comparator shows no hysteresis with H loaded")
    return float(falling - 1.0)


def card(parameters, code, vdd):
    """The model card, from the parameters as the model bench prints them."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} for the model card")
    return (f".model soalume soalume_model gain1={parameters['gain1']:.6g} gain2={parameters['gain2']:.6g}\n"
            f"+ average={parameters['average']:.6g} step={parameters['step_pct'] / 100:.6g} code={code}\n"
            f"+ hysteresis={parameters['hysteresis_pct'] / 100:.6g} offset={parameters['offset_pct'] / 100:.6g}\n"
            f"+ tau={parameters['tau_us'] * 1e-6:.6g} vdd={vdd:.6g}")


def decision(path, vdd):
    """Rising and falling decision delay of channel 3, in seconds, measured as the delay bench does."""
    data = read_wrdata(path, ["time", "i3", "out3"])
    level = 0.5 * (data["i3"].min() + data["i3"].max())
    rising, falling = decision_delays(data["time"], data["i3"], level, data["out3"], 0.5 * vdd)
    return max(rising), max(falling)


def agreement(model, transistors):
    """The worse of the model's rising and falling trip against the transistors', in percentage points."""
    return abs(worst([model.rising - transistors.rising, model.falling - transistors.falling])) * 100.0


def main():
    try:
        root = Path.cwd().resolve()
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        vdd, temp = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP"))
        osdi = root / OSDI
        if not osdi.is_file():
            raise MeasureError(f"{OSDI} is missing; run make first")
        head = f".include {header}\n.include {netlist}\n"
        bias = BIAS.format(root=root)
        core_text = CORE.format()
        steps = "\n".join(follow(folder))

        simulate("front_end", head + FRONT_END.format(bias=bias, core=core_text, folder=folder), folder, temp)
        gain1, gain2, tau = front_end(folder)

        codes = []
        for code in range(16):
            codes += [f"alter vtrim{bit} dc={vdd if (code >> bit) & 1 else 0.0}" for bit in range(4)]
            codes += ["dc isum 8e-6 8e-6 1e-6", f"wrdata {folder / 'core.dat'} i(vt0) i(vh0)"]
        simulate("core", head + CORE_CODES.format(bias=bias, core=core_text, codes="\n".join(codes)),
                 folder, temp)
        average, step, hysteresis = core(folder)

        loaded = core_text.replace("vh0 h0 0 {vdd/2}\n", "").replace("vt0 t0 0 {vdd/2}", "vt0 c t0 0")
        simulate("compare", head + COMPARE.format(bias=bias, core=loaded, folder=folder, follow=steps),
                 folder, temp)
        offset = compare(folder, vdd)

        parameters = {"gain1": gain1, "gain2": gain2, "average": average, "step_pct": step * 100,
                      "hysteresis_pct": hysteresis * 100, "offset_pct": offset * 100, "tau_us": tau * 1e6}
        model_card = card(parameters, WINDOW.code, vdd)
        simulate("model", MODEL.format(card=model_card, osdi=osdi, imean=IMEAN, low=WINDOW.centre - WINDOW.span,
                                       span2=2 * WINDOW.span, follow=steps, step_size=STEP, rest=7 * IMEAN,
                                       temp=temp, data=folder / "model.dat"), folder, temp)
        model = sweep_trips(folder / "model.dat", vdd, output="out0", awake=None)

        simulate("model_delay", DELAY.format(card=model_card, osdi=osdi, low=0.8 * IMEAN, high=1.2 * IMEAN,
                                             temp=temp, data=folder / "model_delay.dat"), folder, temp)
        rise, fall = decision(folder / "model_delay.dat", vdd)

        simulate("transistors", deck("transistors, code 7", header, netlist, [WINDOW], vdd, folder,
                                     "transistors"), folder, temp)
        transistors = window_trips(folder, "transistors", [WINDOW], vdd)[0]
    except (MeasureError, OSError, ValueError) as error:
        print(f"soalume.model: {error}", file=sys.stderr)
        return 1

    print(f"vdd_v = {vdd:g}")
    print(f"temp_c = {temp:g}")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"model_trip_pct = {(model.centre - 1) * 100:.4f}")
    print(f"transistor_trip_pct = {(transistors.centre - 1) * 100:.4f}")
    print(f"agreement_pp = {agreement(model, transistors):.4f}")
    print(f"model_decision_rise_us = {rise * 1e6:.5g}")
    print(f"model_decision_fall_us = {fall * 1e6:.5g}")
    print(f"model_decision_us = {max(rise, fall) * 1e6:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
