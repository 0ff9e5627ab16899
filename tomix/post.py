import argparse
import os
import sys
from pathlib import Path

from tomix import measure

RF_FREQ = 2.4e9
LO_FREQ = 2.5e9
IF_FREQ = 100e6  # from 2.40 GHz
IF_LOW_FREQ = 80e6  # from 2.42 GHz
IM3_HIGH_FREQ = 120e6
IM3_LOW_FREQ = 60e6
IF_LOAD_OHM = 1000.0
TWO_TONE_WINDOW = 50e-9
WAKE_WINDOW_NS = 10
WINDOW = 10e-9  # of each compression step, whole periods of RF, LO and IF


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


def two_tone(path, args):
    time, data = measure.read_data(path, ["vif"])
    stop = time[-1] if args.stop is None else args.stop
    start = stop - TWO_TONE_WINDOW if args.start is None else args.start

    amplitude = {freq: abs(measure.tone(time, data["vif"], freq, start, stop))
                 for freq in (IF_FREQ, IM3_HIGH_FREQ, IF_LOW_FREQ, IM3_LOW_FREQ)}
    iip3 = measure.iip3_dbm(args.pin_dbm,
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


def compression(path, args):
    """Gain at each input step against the first, and the input at which it falls by 1 dB."""
    time, data = measure.read_data(path, ["vsrc", "vrf", "vif"])
    steps = []
    start = args.settle - WINDOW
    while start + WINDOW <= time[-1] + 1e-12:
        window = (start, start + WINDOW)
        source = abs(measure.tone(time, data["vsrc"], RF_FREQ, *window))
        pin = measure.dbm(source / 2, 100.0)  # available: half the open-circuit swing on a matched 100 ohm
        gain = measure.conversion_gain_db(time, data["vrf"], data["vif"], RF_FREQ, IF_FREQ, *window)
        steps.append((pin, gain))
        start += args.step
    return measure.compression_point(steps)


def wake_up(path, args):
    time, data = measure.read_data(path, ["ven", "vif", "vdd"])
    wake = measure.wake_time_ns(time, data["ven"], data["vif"], IF_FREQ, data["vdd"],
                                window_ns=WAKE_WINDOW_NS)
    t_en = measure.enable_time(time, data["ven"], data["vdd"])
    final = measure.window_amplitudes(time, data["vif"], IF_FREQ, t_en, WAKE_WINDOW_NS * 1e-9)[-1]
    return {"wake_ns": wake, "final_mv": final * 1e3}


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

    bench = benches.add_parser("two_tone", parents=[common])
    bench.add_argument("--pin-dbm", type=float, required=True,
                       help="available power of each tone in dBm")
    bench.add_argument("--start", type=float, help="window start in s (default 50 ns before stop)")
    bench.add_argument("--stop", type=float, help="window stop in s (default end of the data)")
    bench.set_defaults(measure=two_tone)

    bench = benches.add_parser("quad", parents=[common], help="current conversion of the quad")
    bench.set_defaults(measure=quad, data="quad_conv")

    bench = benches.add_parser("floor", parents=[common], help="one-tone run of the two_tone bench")
    bench.set_defaults(measure=floor, data="two_tone")

    bench = benches.add_parser("compression", parents=[common], help="stepped input power")
    bench.add_argument("--settle", type=float, default=30e-9, help="end of the first step in s")
    bench.add_argument("--step", type=float, default=15e-9, help="length of each later step in s")
    bench.set_defaults(measure=compression)

    bench = benches.add_parser("wake_up", parents=[common])
    bench.set_defaults(measure=wake_up)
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
