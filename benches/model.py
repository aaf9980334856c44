"""Real-number model against the transistors: DC sweeps and a short wake-up, the fit, and the model in Icarus."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import wakeup  # noqa: E402
from benches.common import culvet_bench as bench  # noqa: E402
from measure import model_fit as fit  # noqa: E402
from measure.settle import edges  # noqa: E402
from measure.tc import box_tc_ppm  # noqa: E402

PARAMS = "culvet_model_params.svh"
MODEL = bench.ROOT / "model" / "culvet_model.sv"
SEQUENCER = bench.ROOT / "rtl" / "culvet_seq.sv"
COMMITTED_PARAMS = bench.ROOT / "model" / PARAMS

# Fit and check points. The fit takes six temperatures and nine TRIM1 codes.
# The check takes the other codes, which hold the best code at tt (7) and the
# neighbours of the best codes at ss_cold (8) and ff_hot (13), on a grid whose
# inner points the fit never saw.
FIT_TEMPERATURES = np.arange(0.0, 71.0, 14.0)
CHECK_TEMPERATURES = np.arange(0.0, 71.0, 10.0)
FIT_CODES1 = (0, 2, 4, 6, 8, 10, 11, 13, 15)
HELD_CODES1 = (1, 3, 5, 7, 9, 12, 14)
FIT_CODES2 = (0, 4, 12, 15)
HELD_CODES2 = (2, 10)

# supply points
LINE_BOTTOM = 1.5
LINE_TOP = 1.95
TRIP_BOTTOM = 0.8
TRIP_STEPS = 7

# core alone, small signal
AC_SWEEP = "ac dec 10 1 1e6"

# wake-up transient
CLK_PERIOD = wakeup.CLK_PERIOD
PD_FALL = wakeup.PD_FALL
RUN_PERIODS = 15.5

SWEEP_COLUMNS = ["v(vref1)", "v(vref2)", bench.SUPPLY_CURRENT, *bench.TRIM_LEVELS]
WAVES = ["v(vref1)", "v(vref2)", "v(pd)", "v(ben)", "v(loop_ok)", bench.SEQUENCER_T1Q3]
TIMEOUT_PERIODS = 20


def sweep_name(array, code):
    return f"model_trim{array}_{code:02d}.txt"


def trip_name(step):
    return f"model_trip_{step}.txt"


def ordered(codes):
    """Codes in the search order, so that each sweep starts near the last one's code."""
    return [code for code in bench.SEARCH_ORDER if code in codes]


def dc_control(corner):
    """Temperature sweeps over both arrays, then supply sweeps and the core's AC response."""
    columns = " ".join(SWEEP_COLUMNS)
    lines = [f"save {' '.join(dict.fromkeys(SWEEP_COLUMNS + ['v(loop_ok)', 'v(vdd)']))}"]

    # temperature sweeps, alternating direction
    rising = True
    for array, fitted, held in ((1, FIT_CODES1, HELD_CODES1), (2, FIT_CODES2, HELD_CODES2)):
        for code in ordered(fitted + held):
            grid = FIT_TEMPERATURES if code in fitted else CHECK_TEMPERATURES
            lines += ["", *bench.set_trim(array, code, corner.vccd), bench.temperature_sweep(grid, rising),
                      f"wrdata {sweep_name(array, code)} {columns}"]
            rising = not rising
        lines += ["", *bench.set_trim(array, fit.DEFAULT_CODE, corner.vccd)]

    # Supply points at the corner temperature, codes 8/8. Supply steps cost
    # about ten times as much as temperature steps, so the line takes the two
    # ends of the range and the canary trip is bisected with single points.
    lines += ["setplot const", f"let triplow = {TRIP_BOTTOM:g}", f"let triphigh = {bench.SEARCH_VDD:g}", "let tripmid = 0",
              f"dc temp {corner.temp:g} {corner.temp:g} 1", f"wrdata model_corner.txt {columns} v(loop_ok)",
              f"dc vdd {LINE_BOTTOM:g} {LINE_TOP:g} {LINE_TOP - LINE_BOTTOM:g}", f"wrdata model_line.txt {columns}"]
    for step in range(TRIP_STEPS):
        lines += ["let const.tripmid = (const.triplow + const.triphigh) / 2",
                  "alter vdd dc=$&const.tripmid", "op",
                  f"wrdata {trip_name(step)} v(vdd) v(loop_ok) {columns}",
                  f"if v(loop_ok) > {0.5 * corner.vccd:g}", "  let const.triphigh = const.tripmid",
                  "else", "  let const.triplow = const.tripmid", "end"]
    lines += [f"alter vdd dc={bench.SEARCH_VDD:g}", ""]

    # AC current into each output in turn, core alone
    lines += ["op", AC_SWEEP, "let response = mag(v(vref1))", "wrdata model_ac1.txt response",
              "alter @iac1[acmag]=0", "alter @iac2[acmag]=1",
              AC_SWEEP, "let response = mag(v(vref2))", "wrdata model_ac2.txt response"]
    return "\n".join(lines)


def dc_body(corner):
    # AC probes, zero at DC
    probes = "iac1 0 vref1 dc 0 ac 1\niac2 0 vref2 dc 0 ac 0"
    return bench.dc_circuit(bench.SEARCH_VDD, corner.vccd) + "\n" + probes


def read_sweep(corner, name, sweep, codes, expected):
    """A DC table, checked for its sweep points, its codes and the live operating point."""
    path = corner.folder / name
    values = bench.table(path, [sweep, *SWEEP_COLUMNS] + (["v(loop_ok)"] if name == "model_corner.txt" else []))
    order = np.argsort(values[sweep], kind="stable")
    values = {key: column[order] for key, column in values.items()}
    if len(values[sweep]) != len(expected) or not np.allclose(values[sweep], np.sort(expected)):
        raise bench.BenchError(f"{path}: the sweep is not {np.sort(expected)}")
    found = (bench.trim_code(values, 1, corner.vccd), bench.trim_code(values, 2, corner.vccd))
    if found != tuple(codes):
        raise bench.BenchError(f"{path}: codes {found} are not {codes[0]} and {codes[1]}")
    return values


def measure_dc(corner):
    bench.run(corner, "model_dc", bench.deck("Culvet model sweeps", corner, dc_body(corner), dc_control(corner)))

    # temperature points: temp, vdd, trim1, trim2, vref1, vref2, fitted
    points = []
    for array, fitted, held in ((1, FIT_CODES1, HELD_CODES1), (2, FIT_CODES2, HELD_CODES2)):
        for code in fitted + held:
            grid = FIT_TEMPERATURES if code in fitted else CHECK_TEMPERATURES
            codes = (code, fit.DEFAULT_CODE) if array == 1 else (fit.DEFAULT_CODE, code)
            values = read_sweep(corner, sweep_name(array, code), "temp-sweep", codes, grid)
            bench.check_running(-values[bench.SUPPLY_CURRENT], values["v(vref1)"], bench.SWEEP_LEAST_CURRENT,
                                sweep_name(array, code), vref2=values["v(vref2)"], most_current=bench.MOST_CORE_CURRENT)
            for index, temp in enumerate(values["temp-sweep"]):
                points.append((temp, bench.SEARCH_VDD, *codes, values["v(vref1)"][index], values["v(vref2)"][index],
                               code in fitted))

    # line points at codes 8/8 and the corner temperature
    default = (fit.DEFAULT_CODE, fit.DEFAULT_CODE)
    here = read_sweep(corner, "model_corner.txt", "temp-sweep", default, [corner.temp])
    ends = read_sweep(corner, "model_line.txt", "v-sweep", default, [LINE_BOTTOM, LINE_TOP])
    line = [(bench.SEARCH_VDD, here["v(vref1)"][0], here["v(vref2)"][0])]
    line += [(ends["v-sweep"][index], ends["v(vref1)"][index], ends["v(vref2)"][index]) for index in range(2)]
    for name, values in (("model_corner.txt", here), ("model_line.txt", ends)):
        bench.check_running(-values[bench.SUPPLY_CURRENT], values["v(vref1)"], bench.SWEEP_LEAST_CURRENT, name,
                            vref2=values["v(vref2)"], most_current=bench.MOST_CORE_CURRENT)
    for vdd, vref1, vref2 in line:
        points.append((corner.temp, vdd, *default, vref1, vref2, True))

    # headroom canary trip, from the bisection points and the corner point
    supplies, levels = [bench.SEARCH_VDD], [here["v(loop_ok)"][0]]
    for step in range(TRIP_STEPS):
        path = corner.folder / trip_name(step)
        values = bench.table(path, ["v(vdd)", "v(loop_ok)", *SWEEP_COLUMNS])
        if (bench.trim_code(values, 1, corner.vccd), bench.trim_code(values, 2, corner.vccd)) != default:
            raise bench.BenchError(f"{path}: codes are not 8/8")
        supplies.append(values["v(vdd)"][0])
        levels.append(values["v(loop_ok)"][0])
    try:
        trip = fit.bracketed_trip(supplies, levels, 0.5 * corner.vccd)
    except ValueError as error:
        raise bench.BenchError(f"headroom trip: {error}") from None

    # core alone, small signal
    poles = []
    for output in (1, 2):
        path = corner.folder / f"model_ac{output}.txt"
        response = bench.table(path, ["frequency", "response"])
        try:
            poles.append(fit.pole_time_constant(response["frequency"], response["response"]))
        except ValueError as error:
            raise bench.BenchError(f"{path}: {error}") from None

    # final values for the wake-up, at the corner supply
    finals = [(vref1, vref2) for vdd, vref1, vref2 in line if abs(vdd - corner.vdd) < 1e-6]
    if not finals:
        raise bench.BenchError(f"no DC point at the corner supply {corner.vdd:g} V")
    finals = finals[0]
    return np.array(points, dtype=float), trip, poles, finals


def transient(corner):
    """Wake-up at codes 8/8 with the sequencer in d_cosim, to the end of the boost."""
    lines = wakeup.sources_and_macro(corner, (fit.DEFAULT_CODE, fit.DEFAULT_CODE))
    stop = PD_FALL + RUN_PERIODS * CLK_PERIOD
    control = "\n".join([f"save {' '.join(WAVES)}", f"tran 0.5u {stop:g}", f"wrdata model_tran.txt {' '.join(WAVES)}"])
    bench.run(corner, "model_tran", bench.deck("Culvet model wake-up", corner, "\n".join(lines), control))
    return bench.table(corner.folder / "model_tran.txt", ["time", *WAVES])


def time_constants(waves, finals, vccd):
    """Kick release time, and for each output the kick and boost time constants and levels.

    A level is the output at the end of its phase over its final value. At
    ss_cold the boost ends with both outputs a few percent below final, because
    VB of core and replica is still settling, and the levels carry that into
    the model.
    """
    t = waves["time"]
    low, high = 0.3 * vccd, 0.7 * vccd
    try:
        falls = [time for time, direction in edges(t, waves["v(pd)"], t[0], low, high) if direction < 0]
        if not falls:
            raise bench.BenchError("PD never falls")
        pd_fall = falls[0]
        bench.check_sequencer_running(t, waves, pd_fall, vccd)
        release = [time for time, direction in edges(t, waves["v(loop_ok)"], pd_fall, low, high) if direction > 0]
        boost = edges(t, waves["v(ben)"], pd_fall, low, high)
        if not release:
            raise bench.BenchError("loop_ok never rises after PD falls")
        if len(boost) != 2 or boost[0][1] != 1:
            raise bench.BenchError(f"boost_en has {len(boost)} edges after PD falls, not a rise and a fall")
        values = {"KICK_TIME": release[0] - pd_fall}
        for output, final in zip((1, 2), finals):
            wave = waves[f"v(vref{output})"]
            values[f"TAU_KICK{output}"] = fit.approach_time_constant(t, wave, pd_fall, boost[0][0])
            values[f"TAU_BOOST{output}"] = fit.approach_time_constant(t, wave, boost[0][0], boost[1][0])
            levels = np.interp([boost[0][0], boost[1][0]], t, wave) / final
            values[f"KICK_LEVEL{output}"], values[f"BOOST_LEVEL{output}"] = levels
    except ValueError as error:
        raise bench.BenchError(f"model_tran.txt: {error}") from None
    for name, value in values.items():
        if not value > 0:
            raise bench.BenchError(f"model_tran.txt: {name} is {value:g}")
    return values


# Model run in Icarus

TESTBENCH = """`timescale 1ns / 1ps

module model_check;
    real vdd = {vdd:.6f};
    real temp = 27.0;
    logic pd = 1'b0;
    logic clk = 1'b0;
    logic [3:0] trim1 = 4'd8;
    logic [3:0] trim2 = 4'd8;
    real vref1, vref2;
    logic vref_rdy;

    culvet_model #(.CORNER("{corner}")) dut (.*);

    always #{half_period:.3f} clk = ~clk;

    task automatic point(input int index, input real at_temp, input real at_vdd, input int code1, input int code2);
        int waited;
        trim1 = code1[3:0];
        trim2 = code2[3:0];
        waited = 0;
        while ((dut.trim1_q !== trim1 || dut.trim2_q !== trim2) && waited < {timeout}) begin
            @(posedge clk);
            waited++;
        end
        temp = at_temp;
        vdd = at_vdd;
        #1;
        if (dut.trim1_q !== trim1 || dut.trim2_q !== trim2)
            $display("stuck %0d", index);
        else
            $display("point %0d %.9e %.9e", index, dut.vref1_final, dut.vref2_final);
    endtask

    initial begin
        $display("corner {corner} %.9e", dut.V1_GAP0);
        #10 pd = 1'b1;
        #1000 pd = 1'b0;
{points}
        $finish;
    end
endmodule
"""


def run_model(corner, points):
    """VREF1 and VREF2 final values of the model at each (temp, vdd, trim1, trim2) point."""
    lines = [f"        point({index}, {temp:.6f}, {vdd:.6f}, {int(code1)}, {int(code2)});"
             for index, (temp, vdd, code1, code2) in enumerate(points)]
    source = corner.folder / "model_check.sv"
    source.write_text(TESTBENCH.format(vdd=corner.vdd, corner=os.environ["SIGNOFF_CORNER"],
                                       half_period=CLK_PERIOD * 1e9 / 2, timeout=TIMEOUT_PERIODS,
                                       points="\n".join(lines)))
    compiled = corner.folder / "model_check.vvp"
    commands = [
        ["iverilog", "-g2012", "-I", str(corner.folder), "-I", str(MODEL.parent), "-s", "model_check",
         "-o", str(compiled), str(MODEL), str(SEQUENCER), str(source)],
        ["vvp", "-n", str(compiled)],
    ]
    for command, log in zip(commands, ("model_compile.log", "model_run.log")):
        with (corner.folder / log).open("w") as output:
            done = subprocess.run(command, cwd=corner.folder, stdout=output, stderr=subprocess.STDOUT)
        if done.returncode:
            raise bench.BenchError(f"{corner.folder / log}: {command[0]} exited with {done.returncode}")

    printed = (corner.folder / "model_run.log").read_text(errors="replace").splitlines()
    values, gap = {}, None
    for line in printed:
        words = line.split()
        if words[:1] == ["point"] and len(words) == 4:
            values[int(words[1])] = (float(words[2]), float(words[3]))
        elif words[:1] == ["corner"] and len(words) == 3:
            gap = float(words[2])
        elif words[:1] == ["stuck"] or "error" in line.lower():
            raise bench.BenchError(f"model_run.log: {line.strip()}")
    if sorted(values) != list(range(len(points))):
        raise bench.BenchError(f"model_run.log: {len(values)} of {len(points)} points printed")
    return np.array([values[index] for index in range(len(points))]), gap


# Fit

def fit_parameters(corner):
    """Transistor runs and the fit; returns the parameters, the points and the resolution of the trip."""
    points, trip, poles, finals = measure_dc(corner)
    temp, vdd, code1, code2, vref1, vref2, fitted = points.T
    fitted = fitted.astype(bool)

    try:
        terms1 = fit.vref1_terms(temp, vdd, code1, code2)
        first = fit.least_squares(terms1[fitted], vref1[fitted], fit.VREF1_NAMES)
        terms2 = fit.vref2_terms(temp, vdd, code2, vref1)
        second = fit.least_squares(terms2[fitted], vref2[fitted], fit.VREF2_NAMES)
    except ValueError as error:
        raise bench.BenchError(f"fit: {error}") from None

    waves = transient(corner)
    dynamics = time_constants(waves, finals, corner.vccd)

    parameters = dict(first) | dict(second) | dynamics | {
        "TAU_CORE1": poles[0],
        "TAU_CORE2": poles[1],
        "TRIP_VDD": trip[0],
    }
    return parameters, points, trip[1]


def write_params(folder, corner_name, parameters):
    """The model's include file: this corner's block fitted here, the others as committed.

    A corner that the committed file lacks gets a copy of this corner's block,
    marked as such, so that the model compiles.
    """
    if corner_name not in fit.CORNERS:
        raise bench.BenchError(f"corner {corner_name!r} has no block in the model")
    try:
        committed = fit.read_params(COMMITTED_PARAMS) if COMMITTED_PARAMS.is_file() else {}
    except ValueError as error:
        raise bench.BenchError(str(error)) from None

    blocks, notes = {}, {}
    for name in fit.CORNERS:
        if name == corner_name:
            blocks[name], notes[name] = parameters, "fitted in this run"
        elif set(committed.get(name, {})) == set(parameters):
            blocks[name], notes[name] = committed[name], f"from model/{PARAMS}"
        else:
            blocks[name], notes[name] = parameters, f"copy of the {corner_name} block, none committed"
    path = Path(folder) / PARAMS
    path.write_text(fit.params_text(blocks, f"benches/model.py at {corner_name}", notes))
    return path


def fit_corner(folder):
    """Fit the model at the corner of the SIGNOFF_* environment; returns the include file written into folder."""
    corner = bench.Corner.from_environment()
    corner.folder = Path(folder)
    parameters, _, _ = fit_parameters(corner)
    return str(write_params(folder, os.environ["SIGNOFF_CORNER"], parameters))


def measure(corner):
    name = os.environ.get("SIGNOFF_CORNER", "")
    parameters, points, resolution = fit_parameters(corner)
    write_params(corner.folder, name, parameters)

    temp, vdd, code1, code2, vref1, vref2, fitted = points.T
    held = ~fitted.astype(bool)
    if held.sum() < 20:
        raise bench.BenchError(f"only {held.sum()} check points")
    modelled, gap = run_model(corner, points[:, :4])
    if gap is None or not np.isclose(gap, parameters["V1_GAP0"], rtol=1e-8, atol=0):
        raise bench.BenchError(f"the model ran with V1_GAP0 = {gap}, not the fitted {parameters['V1_GAP0']:.9e}")

    try:
        error1, worst = fit.worst_difference(modelled[held, 0], vref1[held])
        error2, _ = fit.worst_difference(modelled[held, 1], vref2[held])
        residual, _ = fit.worst_difference(modelled[~held, 0], vref1[~held])
        tc = {code: box_tc_ppm(CHECK_TEMPERATURES, fit.evaluate(
            fit.vref1_terms(CHECK_TEMPERATURES, bench.SEARCH_VDD, code, fit.DEFAULT_CODE), parameters, fit.VREF1_NAMES))
            for code in bench.CODES}
    except ValueError as error:
        raise bench.BenchError(str(error)) from None
    where = points[held][worst]
    best = min(tc, key=tc.get)

    return {
        "vref1_error_mv": error1 * 1e3,
        "vref1_error_temp": where[0],
        "vref1_error_trim1": where[2],
        "vref1_error_trim2": where[3],
        "vref1_fit_residual_mv": residual * 1e3,
        "vref2_error_mv": error2 * 1e3,
        "check_points": int(held.sum()),
        "model_best_trim1": best,
        "kick_us": parameters["KICK_TIME"] * 1e6,
        "tau_kick1_us": parameters["TAU_KICK1"] * 1e6,
        "tau_kick2_us": parameters["TAU_KICK2"] * 1e6,
        "tau_boost1_us": parameters["TAU_BOOST1"] * 1e6,
        "tau_boost2_us": parameters["TAU_BOOST2"] * 1e6,
        "tau_core1_us": parameters["TAU_CORE1"] * 1e6,
        "tau_core2_us": parameters["TAU_CORE2"] * 1e6,
        "kick_level1_pct": parameters["KICK_LEVEL1"] * 100,
        "kick_level2_pct": parameters["KICK_LEVEL2"] * 100,
        "boost_level1_pct": parameters["BOOST_LEVEL1"] * 100,
        "boost_level2_pct": parameters["BOOST_LEVEL2"] * 100,
        "trip_v": parameters["TRIP_VDD"],
        "trip_resolution_mv": resolution * 1e3,
    }


if __name__ == "__main__":
    bench.main(measure)
