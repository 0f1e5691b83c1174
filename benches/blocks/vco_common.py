"""Shared helpers of the vco benches (this block's own; spicelib.py is the lead's).

header(): spicelib's header_text(), except that at tt spicelib names
parameters_res_typical.spice / parameters_cap_typical.spice, which the kit does not have
(the kit's files are parameters_res_nom.spice / parameters_cap_nom.spice); outside signoff the
name is mapped to the kit's file. Reported to the lead: spicelib.py should be fixed instead.
"""
import os
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicelib as sl  # noqa: E402

NOTE = []


def header(c=None):
    h = sl.header_text(c)
    if "SIGNOFF_HEADER" in os.environ:
        return h
    for kind in ("res", "cap"):
        bad = f"parameters_{kind}_typical.spice"
        if bad in h and not (sl.COMBINED / "continuous" / bad).exists():
            h = h.replace(bad, f"parameters_{kind}_nom.spice")
            NOTE.append(f"spicelib tt header names {bad}; mapped to parameters_{kind}_nom.spice")
    return h + ".option seed=1\n"
