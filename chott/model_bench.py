"""Model bench: block runs of the transistors build the Verilog-A model's parameters;
the model and the transistors then go through the same trim and tone.

One ngspice session holds the transistor channel (one corner, one mismatch draw) for
the transistor trim and every block run, then the model. --model-only leaves out the
transistor trim and tone (the mismatch runs of make model-mc).
"""
import math
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from chott import lockin, model_params, trim, trim_bench
from chott.model_params import ModelParamError
from chott.spice import SpiceError

ROOT = trim_bench.ROOT
SOURCE = ROOT / "model" / "chott.va"
T0_C = 35.0            # centre of the sensor fit, middle of the 0..70 C band
SWEEP_STEP_C = 7.0     # 11 points: each is a full operating point at nA bias (~1 s)
AC_LOW_HZ = 1000.0     # the tone
AC_START_HZ = 100.0    # sense node fit: below fH (~50 kHz), where VN holds as a virtual ground
AC_STOP_HZ = 10000.0
AC_POINTS = 5          # a decade, 1 kHz on the grid
NOISE_START_HZ = 100.0
NOISE_STOP_HZ = 5000.0  # white plus 1/f about the tone, below the sense pole
ALL_CODES = tuple(range(64))
# code 0, each bit alone, code 63 and each bit cleared from it: seven unknowns from
# fourteen codes, for the mismatch runs (an operating point a code)
BIT_CODES = (0, 1, 2, 4, 8, 16, 32, 31, 47, 55, 59, 61, 62, 63)
BAND_LOW_HZ = 500.0
BAND_HIGH_HZ = 2000.0
SENSE = "v(xchott.xchannel.sense)"
BPO = "v(xchott.xchannel.bpo)"

MODEL_DECK = """* model -- the Verilog-A channel through the production trim and the 0.5 K tone
* TEMP is the die temperature in C (1 V per C); Vtone in series with SENS_S only
* refers the model's noise to the input as the transistor benches do.
.include {card}
Vdd   vdd 0 dc {vdd}
Vtemp temp 0 dc {t_op} sin({t_op} 0 {tone_hz})
Vtile sens_ref 0 dc 0
Vtone sens_s sens_ref dc 0 ac 1
Vd5   d5 0 dc 0
Vd4   d4 0 dc 0
Vd3   d3 0 dc 0
Vd2   d2 0 dc 0
Vd1   d1 0 dc 0
Vd0   d0 0 dc 0
Vsel  sel 0 dc 0
Nchott vdd 0 temp sens_s sens_ref d5 d4 d3 d2 d1 d0 sel sense bpo out chott_m
Rload out 0 10meg
Cload out 0 10p
.end
"""


class ModelBenchError(RuntimeError):
    pass


_START = time.monotonic()


def stamp(step):
    print(f"{step}: done at {time.monotonic() - _START:.1f} s")


def magnitudes(session, numerator, denominator=None):
    top = session.vector(numerator)
    if denominator is None:
        return [abs(value) for value in top]
    bottom = session.vector(denominator)
    return [abs(a / b) for a, b in zip(top, bottom)]


def sensor_sweep(session):
    """DC sweep 0..70 C, SEL = 0, code 0 as on the tester: sensor fit and buffer line."""
    trim_bench.set_code(session, 0, 0)
    session.command(f"dc temp {trim.T1_C} {trim.T2_C} {SWEEP_STEP_C}")
    sense = session.vector(SENSE)
    source = session.vector("v(sens_s)")
    out = trim_bench.reading(session)
    count = round((trim.T2_C - trim.T1_C) / SWEEP_STEP_C) + 1
    if len(sense) != count:
        raise ModelBenchError(f"the temperature sweep returned {len(sense)} points, not {count}")
    temps = [trim.T1_C + SWEEP_STEP_C * i for i in range(count)]
    v0, st, k, residual = model_params.quadratic(temps, [s - r for s, r in zip(sense, source)], T0_C)
    buf_os0, buf_gain0 = model_params.line(sense, out)
    return {"v0": v0, "st": st, "k": k, "buf_os0": buf_os0, "buf_gain0": buf_gain0}, residual


def code_ac(session, t_op, codes, r_sense):
    """AC 100 Hz to 10 kHz per code, SEL = 1: gain SENSE to BPO at 1 kHz, the sense
    node's capacitances, the buffer's gain at 1 kHz. The frequencies cost little: the
    operating point of each code is most of the time."""
    session.command(f"option temp={t_op}")
    session.command("alter @vtone[acmag] = 1")
    gain_1k, c_f, c_in, buffer, residual = {}, {}, {}, {}, 0.0
    for code in codes:
        trim_bench.set_code(session, code, 1)
        session.command(f"ac dec {AC_POINTS} {AC_START_HZ} {AC_STOP_HZ}")
        f = [abs(x) for x in session.vector("frequency")]
        tone = min(range(len(f)), key=lambda i: abs(f[i] - AC_LOW_HZ))
        if abs(f[tone] / AC_LOW_HZ - 1) > 1e-6:
            raise ModelBenchError(f"the AC sweep has no point at {AC_LOW_HZ:g} Hz")
        gain_1k[code] = magnitudes(session, BPO, SENSE)[tone]
        buffer[code] = magnitudes(session, "v(out)", BPO)[tone]
        c_f[code], c_in[code], fit = model_params.sense_caps(f, session.vector(SENSE), r_sense)
        residual = max(residual, fit)
    return gain_1k, c_f, c_in, buffer, residual


def code63_sweep(session, t_op):
    """AC sweep at code 63 as benches/gain.sp: fL, fH, the sense pole, the buffer pole."""
    session.command(f"option temp={t_op}")
    trim_bench.set_code(session, 63, 1)
    session.command("ac dec 50 0.05 10meg")
    f = [abs(x) for x in session.vector("frequency")]
    f_low, f_high = model_params.corners(f, magnitudes(session, BPO, SENSE))
    sense_pole = model_params.low_pass_corner(f, magnitudes(session, SENSE))
    f_buf = model_params.low_pass_corner(f, magnitudes(session, "v(out)", BPO))
    return f_low, f_high, sense_pole, f_buf


def rest(session, t_op):
    """Operating point at SEL = 1, code 63: BPO at rest and OUT on it."""
    session.command(f"option temp={t_op}")
    trim_bench.set_code(session, 63, 1)
    session.command("op")
    return session.value(BPO), session.value("v(out)")


def noise_spectrum(session, t_op, output="v(out)", code=63):
    """Input-referred noise density at Vtone."""
    session.command(f"option temp={t_op}")
    trim_bench.set_code(session, code, 1)
    session.command(f"noise {output} vtone dec 20 {NOISE_START_HZ} {NOISE_STOP_HZ}")
    integrated = session.current_plot()
    if not integrated.startswith("noise"):
        raise ModelBenchError(f"the noise analysis left plot '{integrated}' current")
    spectrum = f"noise{int(integrated[5:]) - 1}"
    f = [abs(x) for x in session.vector(f"{spectrum}.frequency")]
    density = session.vector(f"{spectrum}.inoise_spectrum")
    return f, density


def block_runs(session, t_op, codes):
    """Every parameter of the model from the transistor channel at this corner and draw."""
    params, sensor_residual = sensor_sweep(session)
    stamp("sensor sweep")
    st_sensor, _, r_sense = trim_bench.sensor_st(session, t_op)
    bpo_dc, out_rest = rest(session, t_op)
    stamp("r_sense and rest")
    gain_1k, c_f, c_in, buffer, sense_residual = code_ac(session, t_op, codes, r_sense)
    stamp(f"AC at {len(gain_1k)} codes")
    f_low, f_high, sense_pole, f_buf = code63_sweep(session, t_op)
    stamp("code 63 sweep")
    shape = model_params.band_shape(AC_LOW_HZ, f_low, f_high)
    g0, g_bits, gain_residual = model_params.bit_weights({c: g / shape for c, g in gain_1k.items()})
    cin0, cin_bits, cin_residual = model_params.bit_weights(c_in)
    cf0, cf_bits, cf_residual = model_params.bit_weights(c_f)
    buf_gain1 = buffer[63] / math.hypot(1.0, AC_LOW_HZ / f_buf)
    # the noisier of codes 0 and 63, as the noise bench reads them
    spectra = [noise_spectrum(session, t_op, code=code) for code in (0, 63)]
    noise_mk, f, density = max(
        (1000 * model_params.noise_rms(f, d, BAND_LOW_HZ, BAND_HIGH_HZ) / abs(st_sensor), f, d)
        for f, d in spectra)
    white, flicker = model_params.noise_fit(f, density)
    stamp("noise")
    params.update({
        "t0": T0_C, "r_sense": r_sense,
        "cin0": cin0, **{f"cin_b{bit}": w for bit, w in enumerate(cin_bits)},
        "cf0": cf0, **{f"cf_b{bit}": w for bit, w in enumerate(cf_bits)},
        "g0": g0, **{f"g_b{bit}": w for bit, w in enumerate(g_bits)},
        "f_low": f_low, "f_high": f_high, "bpo_dc": bpo_dc,
        "buf_os1": out_rest - buf_gain1 * bpo_dc, "buf_gain1": buf_gain1, "f_buf": f_buf,
        "nt_white": math.sqrt(white) / abs(params["st"]),
        "nt_flicker": math.sqrt(flicker / 1000.0) / abs(params["st"]),
    })
    figures = {
        "st_sensor_mv_per_k": 1000 * abs(st_sensor),
        "sensor_fit_resid_uv": 1e6 * sensor_residual,
        "gain_fit_resid_pct": 100 * gain_residual,
        "cin_fit_resid_pct": 100 * cin_residual,
        "cf_fit_resid_pct": 100 * cf_residual,
        "sense_fit_resid": sense_residual,
        "g63_transistor": gain_1k[63] if 63 in gain_1k else math.nan,
        "sense_pole_transistor_khz": sense_pole / 1000,
        "noise_transistor_mk": noise_mk,
    }
    return params, figures


def card(params):
    lines = ["* chott_m: Verilog-A channel model, parameters from the block runs of this run",
             ".model chott_m chott_model"]
    lines += [f"+ {name}={value!r}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def compile_model(run):
    osdi = run / "chott.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)],
                            capture_output=True, text=True)
    (run / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not osdi.exists():
        raise ModelBenchError(f"openvaf failed on {SOURCE} (see {run / 'openvaf.log'})")
    return osdi


def model_runs(session, run, params, t_op, vdd, k_trim, table):
    """Load the model into the session, check it against its parameters, trim and tone."""
    (run / "chott_model.inc").write_text(card(params))
    deck = run / "model.sp"
    deck.write_text(MODEL_DECK.format(card=run / "chott_model.inc", vdd=vdd, t_op=t_op,
                                      tone_hz=trim_bench.TONE_HZ))
    session.command(f"osdi {compile_model(run)}")
    session.source(deck)
    st_op = params["st"] + 2 * params["k"] * (t_op - params["t0"])

    # the model's own figures at code 63
    trim_bench.set_code(session, 63, 1)
    session.command("ac dec 50 0.05 10meg")
    f = [abs(x) for x in session.vector("frequency")]
    sense_pole = model_params.low_pass_corner(f, magnitudes(session, "v(sense)"))
    session.command(f"ac lin 1 {AC_LOW_HZ} {AC_LOW_HZ}")
    g63 = magnitudes(session, "v(bpo)", "v(sense)")[0]
    f_noise, density = noise_spectrum(session, t_op)
    noise_mk = 1000 * model_params.noise_rms(f_noise, density, BAND_LOW_HZ, BAND_HIGH_HZ) / abs(st_op)
    density_1k = math.sqrt(params["nt_white"] ** 2 + params["nt_flicker"] ** 2)

    # the production trim and the 0.5 K tone on the temperature input
    v1, v2 = trim_bench.tester_reads(session, sweep="vtemp")
    result = trim.trim(trim.T1_C, v1, trim.T2_C, v2, t_op, k_trim, table)
    trim_bench.set_code(session, result.code, 1)
    tone = trim_bench.lock_in(session, run, "vtemp", t_op, trim_bench.TONE_K, record="tone_model.csv")
    g_code = params["g0"] + sum(params[f"g_b{bit}"] for bit in range(6) if (result.code >> bit) & 1)
    return {
        "sens_model_mv_per_k": 1000 * tone.amplitude / trim_bench.TONE_K,
        "code_model": result.code,
        "v1_model_mv": 1000 * v1,
        "v2_model_mv": 1000 * v2,
        "chord_model_mv_per_k": -1000 * result.chord_v_per_k,
        "st_mv_per_k": -1000 * params["st"],
        "st_op_mv_per_k": -1000 * st_op,
        "k_uv_per_k2": 1e6 * params["k"],
        "v0_mv": 1000 * params["v0"],
        "r_sense_mohm": params["r_sense"] / 1e6,
        "g0": params["g0"],
        "g63": g63,
        "g_code": g_code,
        "f_low_hz": params["f_low"],
        "f_high_khz": params["f_high"] / 1000,
        "sense_pole_khz": sense_pole / 1000,
        "cin63_pf": 1e12 * (params["cin0"] + sum(params[f"cin_b{bit}"] for bit in range(6))),
        "cf63_pf": 1e12 * (params["cf0"] + sum(params[f"cf_b{bit}"] for bit in range(6))),
        "buf_os0_mv": 1000 * params["buf_os0"],
        "buf_gain0": params["buf_gain0"],
        "buf_os1_mv": 1000 * params["buf_os1"],
        "buf_gain1": params["buf_gain1"],
        "f_buf_khz": params["f_buf"] / 1000,
        "noise_1k_mk_per_rthz": 1000 * density_1k,
        "noise_model_mk": noise_mk,
        "tone_model_cycles": tone.cycles,
    }


def main(model_only=False, codes=ALL_CODES):
    header = trim_bench.environment("SIGNOFF_HEADER")
    netlist = trim_bench.environment("SIGNOFF_NETLIST")
    run = Path(trim_bench.environment("SIGNOFF_DIR"))
    t_op = float(trim_bench.environment("SIGNOFF_TEMP"))
    vdd = float(trim_bench.environment("SIGNOFF_VDD"))
    table = trim.load_table(trim_bench.TABLE)
    k_trim = tomllib.loads(trim_bench.CURVATURE.read_text())["k_v_per_k2"]

    session = trim_bench.start(run, header, netlist, name="channel")
    session.command(f"option temp={t_op}")
    session.command("op")
    figures = {}
    # block runs first: an operating point after the long tone transient takes twice as long
    params, block = block_runs(session, t_op, codes)
    if not model_only:
        session.command(f"option temp={t_op}")
        v1, v2 = trim_bench.tester_reads(session)
        transistor = trim_bench.transistor_trim(session, run, t_op, v1, v2, k_trim, table)
        figures["sens_transistor_mv_per_k"] = transistor["sens_mv_per_k"]
        figures["code_transistor"] = transistor["code"]
        stamp("transistor trim and tone")
    figures.update(model_runs(session, run, params, t_op, vdd, k_trim, table))
    stamp("model trim and tone")
    figures.update(block)
    session.close()
    if not model_only:
        figures["agree_pct"] = 100 * abs(figures["sens_model_mv_per_k"]
                                         / figures["sens_transistor_mv_per_k"] - 1)
    trim_bench.report(figures)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    unknown = set(arguments) - {"--model-only", "--bit-codes"}
    if unknown:
        sys.exit(f"model bench: unknown argument(s) {' '.join(sorted(unknown))}")
    try:
        main(model_only="--model-only" in arguments,
             codes=BIT_CODES if "--bit-codes" in arguments else ALL_CODES)
    except (SpiceError, trim.TrimError, lockin.LockinError, ModelParamError,
            ModelBenchError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
