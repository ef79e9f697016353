#!/usr/bin/env python3
"""After the cdta deck: the smallest saturation margin of the output devices (the pair and the loads) and of the
tail, over the ends of the 2 MHz full-scale swing, from the margin lines of the deck's log."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402

OUTPUT_DEVICES = ("pair_z", "pair_ref", "load_p", "load_n")


def main():
    path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    with open(path) as handle:
        text = handle.read()
    try:
        device, end, margin = measure.saturation_margins(text, OUTPUT_DEVICES)
        _, _, tail = measure.saturation_margins(text, ("tail",))
    except measure.MeasureError as error:
        print("cdta_margins: %s" % error, file=sys.stderr)
        return 1
    print("smallest output margin: %s at the %s end of the swing" % (device, "upper" if end == "hi" else "lower"))
    print("sat_margin_mv = %.6g" % margin)
    print("tail_margin_mv = %.6g" % tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
