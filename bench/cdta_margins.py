#!/usr/bin/env python3
"""After the cdta deck: the smallest saturation margin of the output devices (the pair halves, the loads, the load
and fold cascodes and the output mirrors) and of the two tails, over the ends of the 2 MHz full-scale swing, from
the margin lines of the deck's log."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402

OUTPUT_DEVICES = ("pair_z", "pair_z_fold", "pair_ref", "pair_ref_fold", "load_p", "load_n", "fold_load_z",
                  "fold_load_ref", "load_cascode_z", "load_cascode_ref", "fold_cascode_z", "fold_cascode_ref", "mirror_p",
                  "mirror_cascode_p", "mirror_n", "mirror_cascode_n")
TAILS = ("tail_z", "tail_ref")


def main():
    path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    with open(path) as handle:
        text = handle.read()
    try:
        device, end, margin = measure.saturation_margins(text, OUTPUT_DEVICES)
        tail_device, tail_end, tail = measure.saturation_margins(text, TAILS)
    except measure.MeasureError as error:
        print("cdta_margins: %s" % error, file=sys.stderr)
        return 1
    print("smallest output margin: %s at the %s end of the swing" % (device, "upper" if end == "hi" else "lower"))
    print("smallest tail margin: %s at the %s end of the swing" % (tail_device, "upper" if tail_end == "hi" else "lower"))
    print("sat_margin_mv = %.6g" % margin)
    print("tail_margin_mv = %.6g" % tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
