import argparse
import os
import sys
from pathlib import Path

import numpy as np

from tomix import measure

RF_FREQ = 2.4e9
RF_HIGH_FREQ = 2.42e9  # second tone
LO_FREQ = 2.5e9
IF_FREQ = 100e6  # from 2.40 GHz
IF_LOW_FREQ = 80e6  # from 2.42 GHz
IM3_HIGH_FREQ = 120e6
IM3_LOW_FREQ = 60e6
IF_LOAD_OHM = 1000.0
SOURCE_OHM = 100.0  # differential, of the RF source
TONE_MATCH_DB = 0.1
TWO_TONE_WINDOW = 50e-9
WAKE_WINDOW_NS = 10
WINDOW = 10e-9  # of each compression step and recovery window, whole periods of RF, LO and IF
COMPRESSION_SETTLE = 30e-9  # end of the first step, as in review/compression.sp
COMPRESSION_STEP = 15e-9

# A settling figure needs its limit and two settled windows after it inside the record, so an
# unsettled phase reads longer than the limit.
SETTLE_TOLERANCE_DB = 0.5
SETTLE_WINDOWS = 7  # up to 50 ns
RECOVERY_TOLERANCE_DB = 1.0
RECOVERY_WINDOWS = 22  # up to 200 ns


def source_dbm(time, v_source, freq, start, stop):
    """Available power of one tone of the open-circuit RF source."""
    amplitude = abs(measure.tone(time, v_source, freq, start, stop))
    if amplitude == 0:
        raise ValueError(f"the source holds no tone at {freq:.6g} Hz")
    return float(measure.dbm(amplitude / 2, SOURCE_OHM))


# BENCHES

def conversion(path, args):
    time, data = measure.read_data(path, ["vrf", "vif", "vdd", "isup"])
    window = (args.start, args.stop)
    lo_feedthrough = measure.tone(time, data["vif"], LO_FREQ, *window)
    return {
        "cg_db": measure.conversion_gain_db(time, data["vrf"], data["vif"], RF_FREQ, IF_FREQ, *window),
        "power_mw": measure.average_power_mw(time, data["vdd"], data["isup"], *window),
        "lo_ft_dbm": measure.dbm(lo_feedthrough, IF_LOAD_OHM),
    }


def gain_step(path, args):
    time, data = measure.read_data(path, ["vrf_main", "vif_main", "vrf_low", "vif_low"])
    window = (args.start, args.stop)
    main = measure.conversion_gain_db(time, data["vrf_main"], data["vif_main"], RF_FREQ, IF_FREQ, *window)
    low = measure.conversion_gain_db(time, data["vrf_low"], data["vif_low"], RF_FREQ, IF_FREQ, *window)
    return {"step_db": main - low, "cg_main_db": main, "cg_low_db": low}


def two_tone(path, args):
    time, data = measure.read_data(path, ["ptone_dbm", "vsrc", "vif"])
    stop = time[-1] if args.stop is None else args.stop
    start = stop - TWO_TONE_WINDOW if args.start is None else args.start

    # power of each tone, as the deck set it and as its sources give it
    tone_dbm = float(data["ptone_dbm"][0])
    if np.ptp(data["ptone_dbm"]) > 1e-9:
        raise ValueError("the tone power ptone_dbm is not constant through the run")
    for freq in (RF_FREQ, RF_HIGH_FREQ):
        source = source_dbm(time, data["vsrc"], freq, start, stop)
        if abs(source - tone_dbm) > TONE_MATCH_DB:
            raise ValueError(f"the source gives {source:.3f} dBm at {freq:.6g} Hz, the deck sets {tone_dbm:.3f} dBm")

    amplitude = {freq: abs(measure.tone(time, data["vif"], freq, start, stop))
                 for freq in (IF_FREQ, IM3_HIGH_FREQ, IF_LOW_FREQ, IM3_LOW_FREQ)}
    iip3 = measure.iip3_dbm(tone_dbm,
                            fund_100=amplitude[IF_FREQ], im3_120=amplitude[IM3_HIGH_FREQ],
                            fund_80=amplitude[IF_LOW_FREQ], im3_60=amplitude[IM3_LOW_FREQ])

    # worse side
    sides = [(amplitude[IF_FREQ], amplitude[IM3_HIGH_FREQ]),
             (amplitude[IF_LOW_FREQ], amplitude[IM3_LOW_FREQ])]
    fund, im3 = max(sides, key=lambda side: side[1] / side[0])
    return {
        "iip3_dbm": iip3,
        "fund_dbm": measure.dbm(fund, IF_LOAD_OHM),
        "im3_dbc": measure.db20(im3 / fund),
        "tone_dbm": tone_dbm,
    }


def quad(path, args):
    time, data = measure.read_data(path, ["irf", "iif"])
    stop = time[-1]
    start = stop - TWO_TONE_WINDOW
    return {"current_gain": measure.conversion_ratio(time, data["irf"], data["iif"], RF_FREQ, IF_FREQ, start, stop)}


def floor(path, args):
    """One tone alone: what the IM3 bins hold is numerical error."""
    time, data = measure.read_data(path, ["vif"])
    stop = time[-1]
    start = stop - TWO_TONE_WINDOW
    fund = abs(measure.tone(time, data["vif"], IF_FREQ, start, stop))
    residue = max(abs(measure.tone(time, data["vif"], freq, start, stop))
                  for freq in (IM3_HIGH_FREQ, IM3_LOW_FREQ))
    return {"fund_dbm": measure.dbm(fund, IF_LOAD_OHM), "floor_dbc": measure.db20(residue / fund)}


def compression_steps(path, settle, step):
    """(available input dBm, conversion gain dB) of each input step, the first ending at settle
    and each later one step long."""
    time, data = measure.read_data(path, ["vsrc", "vrf", "vif"])
    steps = []
    start = settle - WINDOW
    while start + WINDOW <= time[-1] + 1e-12:
        window = (start, start + WINDOW)
        pin = source_dbm(time, data["vsrc"], RF_FREQ, *window)
        gain = measure.conversion_gain_db(time, data["vrf"], data["vif"], RF_FREQ, IF_FREQ, *window)
        steps.append((pin, gain))
        start += step
    return steps


def compression(path, args):
    """Gain at each input step against the first, and the input at which it falls by 1 dB."""
    return measure.compression_point(compression_steps(path, args.settle, args.step))


def wake_up(path, args):
    time, data = measure.read_data(path, ["ven", "vif", "vdd"])
    wake = measure.wake_time_ns(time, data["ven"], data["vif"], IF_FREQ, data["vdd"],
                                window_ns=WAKE_WINDOW_NS)
    t_en = measure.enable_time(time, data["ven"], data["vdd"])
    final = measure.window_amplitudes(time, data["vif"], IF_FREQ, t_en, WAKE_WINDOW_NS * 1e-9)[-1]
    return {"wake_ns": wake, "final_mv": final * 1e3}


def step_settle(path, args):
    time, data = measure.read_data(path, ["vgain", "vif", "vdd"])
    steps = measure.step_settling(time, data["vgain"], data["vif"], IF_FREQ, data["vdd"],
                                  window_ns=WAKE_WINDOW_NS, tolerance_db=SETTLE_TOLERANCE_DB,
                                  windows=SETTLE_WINDOWS)
    (low_ns, low_final), (main_ns, main_final) = steps["low"], steps["main"]
    return {"settle_ns": max(low_ns, main_ns), "settle_low_ns": low_ns, "settle_main_ns": main_ns,
            "final_low_mv": low_final * 1e3, "final_main_mv": main_final * 1e3}


def overload(path, args):
    """Conversion gain per window after an RF burst, and the time it takes to come back."""
    time, data = measure.read_data(path, ["venv", "vrf", "vif"])
    end = measure.burst_end(time, data["venv"])
    gains = measure.window_ratios(time, data["vrf"], data["vif"], RF_FREQ, IF_FREQ, end, WINDOW)
    if len(gains) < RECOVERY_WINDOWS:
        raise ValueError(f"{len(gains)} windows of {WINDOW * 1e9:.0f} ns fit after the burst, "
                         f"at least {RECOVERY_WINDOWS} are needed")
    recovery = measure.settled_windows(gains, RECOVERY_TOLERANCE_DB) * WINDOW * 1e9
    burst = measure.conversion_gain_db(time, data["vrf"], data["vif"], RF_FREQ, IF_FREQ, end - WINDOW, end)
    return {"recovery_ns": recovery, "burst_gain_db": burst, "final_gain_db": float(measure.db20(gains[-1]))}


# COMMAND LINE

def build_parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="folder holding BENCH.data (default $SIGNOFF_DIR)")

    parser = argparse.ArgumentParser(prog="python3 -m tomix.post",
                                     description="Print the figures of one tomix bench.")
    benches = parser.add_subparsers(dest="bench", metavar="BENCH", required=True)

    bench = benches.add_parser("conversion", parents=[common])
    bench.add_argument("--start", type=float, default=50e-9, help="window start in s")
    bench.add_argument("--stop", type=float, default=70e-9, help="window stop in s")
    bench.set_defaults(measure=conversion)

    bench = benches.add_parser("gain_step", parents=[common], help="conversion in both gain steps")
    bench.add_argument("--start", type=float, default=50e-9, help="window start in s")
    bench.add_argument("--stop", type=float, default=70e-9, help="window stop in s")
    bench.set_defaults(measure=gain_step)

    bench = benches.add_parser("two_tone", parents=[common])
    bench.add_argument("--start", type=float, help="window start in s (default 50 ns before stop)")
    bench.add_argument("--stop", type=float, help="window stop in s (default end of the data)")
    bench.set_defaults(measure=two_tone)

    bench = benches.add_parser("quad", parents=[common], help="current conversion of the quad")
    bench.set_defaults(measure=quad, data="quad_conv")

    bench = benches.add_parser("floor", parents=[common], help="one-tone run of the two_tone bench")
    bench.set_defaults(measure=floor, data="two_tone")

    bench = benches.add_parser("compression", parents=[common], help="stepped input power")
    bench.add_argument("--settle", type=float, default=COMPRESSION_SETTLE, help="end of the first step in s")
    bench.add_argument("--step", type=float, default=COMPRESSION_STEP, help="length of each later step in s")
    bench.set_defaults(measure=compression)

    bench = benches.add_parser("wake_up", parents=[common])
    bench.set_defaults(measure=wake_up)

    bench = benches.add_parser("step_settle", parents=[common], help="GAIN toggled while converting")
    bench.set_defaults(measure=step_settle)

    bench = benches.add_parser("overload", parents=[common], help="recovery from an RF burst")
    bench.set_defaults(measure=overload)
    return parser


def main(argv=None):
    parser = build_parser()
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no data folder, give --dir or set SIGNOFF_DIR")

    path = Path(folder) / f"{getattr(args, 'data', args.bench)}.data"
    try:
        figures = args.measure(path, args)
    except ValueError as error:
        print(f"tomix.post: {error}", file=sys.stderr)
        return 1
    return measure.print_figures(figures, "tomix.post")


if __name__ == "__main__":
    sys.exit(main())
