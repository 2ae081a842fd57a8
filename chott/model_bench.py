"""Model bench: block runs of the transistors build the Verilog-A model's parameters;
the model and the transistors then go through the same trim of the four sensors and
each sensor's tone.

One ngspice session holds the transistor read-out with its four sensors (one corner, one
mismatch draw) for every block run and the transistor trim, then the model. Block runs
that differ between the sensors (the sensor sweep, r_sense) are read for each; those of
the shared band-pass, array and buffer once, on sensor 0. --model-only leaves out the
transistor trim and tones (the mismatch runs of make model-mc).
"""
import math
import numbers
import subprocess
import sys
import tomllib
from pathlib import Path

from chott import lockin, model_params, trim, trim_bench
from chott.model_params import ModelParamError
from chott.spice import SpiceError
from chott.trim_bench import SENSORS, TrimBenchError, stamp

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
# code 0, each bit alone, code 63 and each bit cleared from it: the model's seven unknowns
# (base and six bit weights) from fourteen codes, each an operating point of ~6 s
BIT_CODES = (0, 1, 2, 4, 8, 16, 32, 31, 47, 55, 59, 61, 62, 63)
BAND_LOW_HZ = 500.0
BAND_HIGH_HZ = 2000.0
LOAD_OHM = 10e6        # the tester's load on OUT in benches/sources.inc
IREF_SHUNT_OHM = 100e6  # and the reference's own shunt
SENSE = "v(sense_t0)"  # the shared blocks are read through sensor 0
BPO = "v(xchott.xchannel.bpo)"

MODEL_DECK = """* model -- the Verilog-A read-out, the trim of its four sensors and each one's tone
* TEMP is the die temperature in C (1 V per C); each tile's tone is in series with its own
* TEMP_i. Vtone_i in series with SENS_S_i only refers the model's noise to the input as the
* transistor benches do. The pins and loads are the transistor benches' own.
.include {card}
.param vdd={vdd} code=0 sel=0
.include {root}/benches/sources.inc
Vtemp temp 0 dc {t_op}
{tiles}
Nchott vdd 0 iref vcm temp0 temp1 temp2 temp3 sens_s0 sens_s1 sens_s2 sens_s3
+      sense_t0 sense_t1 sense_t2 sense_t3 tile0 tile1 tile2 tile3
+      d5 d4 d3 d2 d1 d0 sel ss1 ss0 rst pd out refo bpo chott_m
.end
"""

TILE = """Vtemp{i} temp{i} temp dc 0
Vtile{i} tile{i} 0 dc 0
Vtone{i} sens_s{i} tile{i} dc 0 ac 0"""


class ModelBenchError(RuntimeError):
    pass


def magnitudes(session, numerator, denominator=None):
    top = session.vector(numerator)
    if denominator is None:
        return [abs(value) for value in top]
    bottom = session.vector(denominator)
    return [abs(a / b) for a, b in zip(top, bottom)]


def model_die(session, t):
    session.command(f"alter vtemp dc = {t!r}")


# BLOCK RUNS

def sensor_sweep(session):
    """DC sweep 0..70 C, SEL = 0, code 0, sensor 0 selected as on the tester: a fit of
    every sensor (all four are biased) and the buffer's line on sensor 0."""
    trim_bench.set_code(session, 0, 0)
    trim_bench.set_sensor(session, 0)
    session.command(f"dc temp {trim.T1_C} {trim.T2_C} {SWEEP_STEP_C}")
    count = round((trim.T2_C - trim.T1_C) / SWEEP_STEP_C) + 1
    temps = [trim.T1_C + SWEEP_STEP_C * i for i in range(count)]
    params, residual = {}, 0.0
    for sensor in SENSORS:
        sense = session.vector(f"v(sense_t{sensor})")
        source = session.vector(f"v(sens_s{sensor})")
        if len(sense) != count:
            raise ModelBenchError(
                f"the temperature sweep returned {len(sense)} points, not {count}")
        v0, st, k, fit = model_params.quadratic(temps, [s - r for s, r in zip(sense, source)], T0_C)
        params.update({f"v0_{sensor}": v0, f"st_{sensor}": st, f"k_{sensor}": k})
        residual = max(residual, fit)
    params["buf_os0"], params["buf_gain0"] = model_params.line(session.vector(SENSE),
                                                               session.vector("v(out)"))
    stamp("sensor sweep")
    return params, residual


def code_ac(session, t_op, codes, r_sense):
    """AC 100 Hz to 10 kHz per code, SEL = 1, sensor 0: gain SENSE to BPO at 1 kHz, the
    sense node's capacitances, the buffer's gain at 1 kHz. The frequencies cost little:
    the operating point of each code is most of the time."""
    trim_bench.die_temperature(session, t_op)
    trim_bench.set_sensor(session, 0)
    session.command("alter @vtone0[acmag] = 1")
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
    stamp(f"AC at {len(gain_1k)} codes")
    return gain_1k, c_f, c_in, buffer, residual


def code63_sweep(session, t_op):
    """AC sweep at code 63 as benches/gain.sp: fL, fH, the sense pole, the buffer pole."""
    trim_bench.die_temperature(session, t_op)
    trim_bench.set_code(session, 63, 1)
    session.command("ac dec 50 0.05 10meg")
    f = [abs(x) for x in session.vector("frequency")]
    f_low, f_high = model_params.corners(f, magnitudes(session, BPO, SENSE))
    sense_pole = model_params.low_pass_corner(f, magnitudes(session, SENSE))
    f_buf = model_params.low_pass_corner(f, magnitudes(session, "v(out)", BPO))
    stamp("code 63 sweep")
    return f_low, f_high, sense_pole, f_buf


def rest(session, t_op):
    """Operating point at SEL = 1, code 63, sensor 0: BPO at rest against VCM, OUT on it,
    the reference's diode and the supply current beyond the reference and the load."""
    trim_bench.die_temperature(session, t_op)
    trim_bench.set_code(session, 63, 1)
    session.command("op")
    bpo, out, iref = session.value(BPO), session.value("v(out)"), session.value("v(iref)")
    reference = trim_bench.IREF_A + iref / IREF_SHUNT_OHM
    return {
        "bpo": bpo,
        "bpo_os": bpo - session.value("v(vcm)"),
        "out": out,
        "v_ref": session.value("v(vdd)") - iref,
        "i_dd": -session.value("i(vdd)") - reference - out / LOAD_OHM,
    }


def noise_spectrum(session, t_op, output="v(out)", code=63):
    """Input-referred noise density at Vtone0, sensor 0 selected."""
    trim_bench.die_temperature(session, t_op)
    trim_bench.set_code(session, code, 1)
    trim_bench.set_sensor(session, 0)
    session.command(f"noise {output} vtone0 dec 20 {NOISE_START_HZ} {NOISE_STOP_HZ}")
    integrated = session.current_plot()
    if not integrated.startswith("noise"):
        raise ModelBenchError(f"the noise analysis left plot '{integrated}' current")
    spectrum = f"noise{int(integrated[5:]) - 1}"
    f = [abs(x) for x in session.vector(f"{spectrum}.frequency")]
    density = session.vector(f"{spectrum}.inoise_spectrum")
    return f, density


def block_runs(session, t_op, codes):
    """Every parameter of the model from the transistor read-out at this corner and draw."""
    params, sensor_residual = sensor_sweep(session)
    slopes = trim_bench.sensor_slopes(session, t_op)
    for sensor in SENSORS:
        params[f"r_sense_{sensor}"] = slopes[sensor].r_sense
    level = rest(session, t_op)
    gain_1k, c_f, c_in, buffer, sense_residual = code_ac(session, t_op, codes, slopes[0].r_sense)
    f_low, f_high, sense_pole, f_buf = code63_sweep(session, t_op)
    shape = model_params.band_shape(AC_LOW_HZ, f_low, f_high)
    g0, g_bits, gain_residual = model_params.bit_weights({c: g / shape for c, g in gain_1k.items()})
    cin0, cin_bits, cin_residual = model_params.bit_weights(c_in)
    cf0, cf_bits, cf_residual = model_params.bit_weights(c_f)
    buf_gain1 = buffer[63] / math.hypot(1.0, AC_LOW_HZ / f_buf)
    # the noisier of codes 0 and 63, as the noise bench reads them
    spectra = [noise_spectrum(session, t_op, code=code) for code in (0, 63)]
    noise_mk, f, density = max(
        (1000 * model_params.noise_rms(f, d, BAND_LOW_HZ, BAND_HIGH_HZ) / abs(slopes[0].st_sensor),
         f, d)
        for f, d in spectra)
    white, flicker = model_params.noise_fit(f, density)
    stamp("noise")
    params.update({
        "t0": T0_C,
        "cin0": cin0, **{f"cin_b{bit}": w for bit, w in enumerate(cin_bits)},
        "cf0": cf0, **{f"cf_b{bit}": w for bit, w in enumerate(cf_bits)},
        "g0": g0, **{f"g_b{bit}": w for bit, w in enumerate(g_bits)},
        "f_low": f_low, "f_high": f_high, "bpo_os": level["bpo_os"],
        "buf_os1": level["out"] - buf_gain1 * level["bpo"], "buf_gain1": buf_gain1,
        "f_buf": f_buf,
        "v_ref": level["v_ref"], "i_dd": max(level["i_dd"], 0.0),
        "nv_white": math.sqrt(white),
        "nv_flicker": math.sqrt(flicker / 1000.0),
    })
    figures = {
        **{f"st_sensor{sensor}_mv_per_k": 1000 * abs(slopes[sensor].st_sensor)
           for sensor in SENSORS},
        "sensor_fit_resid_uv": 1e6 * sensor_residual,
        "gain_fit_resid_pct": 100 * gain_residual,
        "cin_fit_resid_pct": 100 * cin_residual,
        "cf_fit_resid_pct": 100 * cf_residual,
        "sense_fit_resid": sense_residual,
        "g63_transistor": gain_1k[63] if 63 in gain_1k else math.nan,
        "sense_pole_transistor_khz": sense_pole / 1000,
        "noise_transistor_mk": noise_mk,
        "i_dd_transistor_ua": 1e6 * level["i_dd"],
    }
    return params, figures, slopes


# THE MODEL

def card(params):
    lines = ["* chott_m: Verilog-A read-out model, parameters from the block runs of this run",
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


def model_deck(path, card_path, vdd, t_op):
    tiles = "\n".join(TILE.format(i=sensor) for sensor in SENSORS)
    path.write_text(MODEL_DECK.format(card=card_path, vdd=vdd, t_op=t_op, root=ROOT, tiles=tiles))
    return path


def model_runs(session, run, params, t_op, vdd, k_trim, table):
    """Load the model into the session, check it against its parameters, then the
    production trim of the four sensors and each sensor's tone on its own TEMP_i."""
    (run / "chott_model.inc").write_text(card(params))
    deck = model_deck(run / "model.sp", run / "chott_model.inc", vdd, t_op)
    session.command(f"osdi {compile_model(run)}")
    session.source(deck)
    st_op = {sensor: params[f"st_{sensor}"] + 2 * params[f"k_{sensor}"] * (t_op - params["t0"])
             for sensor in SENSORS}

    # the model's own figures at code 63, sensor 0
    trim_bench.set_code(session, 63, 1)
    trim_bench.set_sensor(session, 0)
    session.command("alter @vtone0[acmag] = 1")
    session.command("ac dec 50 0.05 10meg")
    f = [abs(x) for x in session.vector("frequency")]
    sense_pole = model_params.low_pass_corner(f, magnitudes(session, "v(sense_t0)"))
    session.command(f"ac lin 1 {AC_LOW_HZ} {AC_LOW_HZ}")
    g63 = magnitudes(session, "v(bpo)", "v(sense_t0)")[0]
    f_noise, density = noise_spectrum(session, t_op, output="v(out)")
    noise_rms = model_params.noise_rms(f_noise, density, BAND_LOW_HZ, BAND_HIGH_HZ)
    noise_mk = 1000 * noise_rms / abs(st_op[0])
    density_1k = math.hypot(params["nv_white"], params["nv_flicker"])

    # the production trim and each sensor's 0.5 K tone on its temperature input
    readings = trim_bench.tester_reads(session, die=model_die)
    codes = trim_bench.trim_all(readings, t_op, k_trim, table)
    model_die(session, t_op)
    figures, sens = {}, {}
    for sensor in SENSORS:
        code = codes[sensor].code
        trim_bench.set_code(session, code, 1)
        trim_bench.set_sensor(session, sensor)
        tone = trim_bench.lock_in(session, run, f"vtemp{sensor}", 0.0, trim_bench.TONE_K,
                                  record="tone_model.csv" if sensor == 0 else None)
        stamp(f"model sensor {sensor} tone")
        sens[sensor] = trim_bench.sens_mv_per_k(tone)
        g_code = params["g0"] + sum(params[f"g_b{bit}"] for bit in range(6) if (code >> bit) & 1)
        figures.update({
            f"sens_model{sensor}_mv_per_k": sens[sensor],
            f"code_model{sensor}": code,
            f"chord_model{sensor}_mv_per_k": -1000 * codes[sensor].chord_v_per_k,
            f"st{sensor}_mv_per_k": -1000 * params[f"st_{sensor}"],
            f"st_op{sensor}_mv_per_k": -1000 * st_op[sensor],
            f"k{sensor}_uv_per_k2": 1e6 * params[f"k_{sensor}"],
            f"v0_{sensor}_mv": 1000 * params[f"v0_{sensor}"],
            f"r_sense{sensor}_mohm": params[f"r_sense_{sensor}"] / 1e6,
            f"g_code{sensor}": g_code,
            f"window_model{sensor}_err_pct": 100 * tone.window_error,
        })
    figures.update(trim_bench.reading_figures(readings, suffix="_model"))
    worst, _ = trim_bench.worst_sensor({sensor: sens[sensor] / trim.TARGET_MV_PER_K - 1
                                        for sensor in SENSORS})
    figures.update({
        "model_worst_sensor": worst,
        "sens_model_mv_per_k": sens[worst],
        "g0": params["g0"],
        "g63": g63,
        "f_low_hz": params["f_low"],
        "f_high_khz": params["f_high"] / 1000,
        "sense_pole_khz": sense_pole / 1000,
        "cin63_pf": 1e12 * (params["cin0"] + sum(params[f"cin_b{bit}"] for bit in range(6))),
        "cf63_pf": 1e12 * (params["cf0"] + sum(params[f"cf_b{bit}"] for bit in range(6))),
        "bpo_os_mv": 1000 * params["bpo_os"],
        "buf_os0_mv": 1000 * params["buf_os0"],
        "buf_gain0": params["buf_gain0"],
        "buf_os1_mv": 1000 * params["buf_os1"],
        "buf_gain1": params["buf_gain1"],
        "f_buf_khz": params["f_buf"] / 1000,
        "v_ref_v": params["v_ref"],
        "i_dd_ua": 1e6 * params["i_dd"],
        "noise_1k_mk_per_rthz": 1000 * density_1k / abs(st_op[0]),
        "noise_model_mk": noise_mk,
        "tone_model_cycles": tone.cycles,
    })
    return figures, sens


def agreement(sens_model, sens_transistor):
    """Each sensor's model against its transistors, and the worst sensor's: figures."""
    errors = {}
    for sensor in SENSORS:
        pair = []
        for name, sens in (("model's", sens_model), ("transistors'", sens_transistor)):
            value = sens.get(sensor) if isinstance(sens, dict) else None
            if (not isinstance(value, numbers.Real) or isinstance(value, bool)
                    or not math.isfinite(value) or value <= 0.0):
                raise ModelBenchError(f"sensor {sensor}: the {name} sensitivity {value!r} is "
                                      "not a finite positive number")
            pair.append(value)
        errors[sensor] = pair[0] / pair[1] - 1
    worst, error = trim_bench.worst_sensor(errors)
    figures = {f"agree{sensor}_pct": 100 * abs(errors[sensor]) for sensor in SENSORS}
    figures.update({"agree_worst_sensor": worst, "agree_pct": 100 * abs(error)})
    return figures


def main(model_only=False, codes=BIT_CODES):
    header = trim_bench.environment("SIGNOFF_HEADER")
    netlist = trim_bench.environment("SIGNOFF_NETLIST")
    run = Path(trim_bench.environment("SIGNOFF_DIR"))
    t_op = float(trim_bench.environment("SIGNOFF_TEMP"))
    vdd = trim_bench.supply()
    table = trim.load_table(trim_bench.TABLE)
    k_trim = tomllib.loads(trim_bench.CURVATURE.read_text())["k_v_per_k2"]

    session = trim_bench.start(run, header, netlist, name="channel", solver="sparse")
    trim_bench.die_temperature(session, t_op)
    session.command("op")
    figures = {}
    # block runs first: an operating point after the long tone transient takes twice as long
    params, block, slopes = block_runs(session, t_op, codes)
    if not model_only:
        readings = trim_bench.tester_reads(session)
        transistor, sens_transistor = trim_bench.transistor_trim(
            session, run, t_op, readings, k_trim, table, slopes)
        for sensor in SENSORS:
            figures[f"sens_transistor{sensor}_mv_per_k"] = sens_transistor[sensor]
            figures[f"code_transistor{sensor}"] = transistor[f"code{sensor}"]
        figures["sens_transistor_mv_per_k"] = transistor["sens_mv_per_k"]
    model, sens_model = model_runs(session, run, params, t_op, vdd, k_trim, table)
    figures.update(model)
    figures.update(block)
    session.close()
    if not model_only:
        figures.update(agreement(sens_model, sens_transistor))
    trim_bench.report(figures)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    unknown = set(arguments) - {"--model-only"}
    if unknown:
        sys.exit(f"model bench: unknown argument(s) {' '.join(sorted(unknown))}")
    try:
        main(model_only="--model-only" in arguments)
    except (SpiceError, trim.TrimError, lockin.LockinError, ModelParamError,
            ModelBenchError, TrimBenchError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
