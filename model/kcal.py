"""KCAL: the pump code from the kept band's measured KVCO.

After the search keeps a band, the sequencer counts fb edges over W_KCAL reference cycles at two vtune levels set
by the hold circuit: level A at vdd/2 (hold only), level B at vdd/2 - dV (hold with the pump's DN current at
code KCAL_ICP against the hold divider). Each count waits KCAL_SETTLE cycles first.

    x          = f(vtune) W_KCAL / (N f_ref)           fb edges expected in the window
    n          = floor(x + u),  u in [0, 1)              u: fb's phase at the window's start (unknown)
    delta      = n_a - n_b
    KVCO_meas  = delta N F_REF / (W_KCAL DV)            what the logic reads (1.5625 MHz/V a count)
    code       = round(KCAL_NUM / delta), 1 .. 31       delta inside KCAL_DMIN .. KCAL_DMAX
               = ICP_TABLE[band]                        otherwise

The logic takes F_REF and DV as their design values. The true level B sits at vdd/2 - dV with dV = KCAL_ICP
I_unit R_hold: the hold divider and R1 are the same res_high_po width and I_unit is the pump's own step, so the
model scales DV by the measured I_unit R1 against its design value (dv_at()). A reference off 100 MHz scales
every count by F_REF / f_ref.
"""
import math

from . import icp_table, linear

N_DIV = 32
F_REF = 100e6              # the reference the logic's constants assume
W_KCAL = 8192              # count window, reference cycles
KCAL_SETTLE = 512          # wait after each level change, reference cycles
KCAL_ICP = 8               # pump code that sets level B
DV = 0.25                  # V: KCAL_ICP x 6.25 uA x 5 kohm
ICP_R1_NOM = 0.225         # V: 6.25 uA x 36 kohm, the pump step times R1 by design
# 1065 rather than 1620 / 1.5625 = 1037: on the vco with settled taps 1000 .. 1140 meets the loop rows at the
# nine model points, and 1060 .. 1070 leaves the widest margin to both bandwidth bounds (945 was chosen on tuning
# curves read before the taps settled; doc/failures/model-kcal-varactor-hot.md)
KCAL_NUM = 1065
KCAL_DMIN, KCAL_DMAX = 26, 192
CODE_MIN, CODE_MAX = 1, 31
PEAKING_MAX_DB = 1.5        # the peaking row's limit


def cycles():
    """Reference cycles KCAL adds to the cold start: two levels, each a settle and a window."""
    return 2 * (KCAL_SETTLE + W_KCAL)


def dv_at(icp_r1_v):
    """Level B's offset below vdd/2 at a corner, from the measured pump step times R1."""
    return DV * icp_r1_v / ICP_R1_NOM


def expected_count(f_hz, f_ref=F_REF, window=W_KCAL, n_div=N_DIV):
    """x = f W / (N f_ref): the mean of the fb count over the window."""
    return f_hz * window / (n_div * f_ref)


def counts(x):
    """Every value floor(x + u) can take for u in [0, 1)."""
    n = math.floor(x)
    return [n, n + 1] if x > n else [n]


def deltas(f_a, f_b, f_ref=F_REF, window=W_KCAL):
    """Every n_a - n_b the two counts can give, in increasing order."""
    xa, xb = expected_count(f_a, f_ref, window), expected_count(f_b, f_ref, window)
    return sorted({na - nb for na in counts(xa) for nb in counts(xb)})


def kvco_read(delta):
    """KVCO (Hz/V) as the logic reads it from a count difference."""
    return delta * N_DIV * F_REF / (W_KCAL * DV)


def code_for(delta, band, num=KCAL_NUM):
    """The pump code from one count difference; ICP_TABLE's code of the band when delta is out of range."""
    if not KCAL_DMIN <= delta <= KCAL_DMAX:
        return icp_table.code(band)
    # integer rounding as the logic does it: (2 num + delta) div (2 delta)
    code = (2 * num + delta) // (2 * delta)
    return int(min(CODE_MAX, max(CODE_MIN, code)))


def levels(curve, vdd, dv=DV):
    """The band's frequencies (Hz) at level A (vdd/2) and level B (vdd/2 - dv) from its tuning curve f(vtune)."""
    return float(curve(vdd / 2)), float(curve(vdd / 2 - dv))


def measure(curve, vdd, band, f_ref=F_REF, dv=DV, num=KCAL_NUM):
    """KCAL on one band: dict(f_a_hz, f_b_hz, delta (the expected difference), deltas (every integer one the
    counts can give), kvco_hz_per_v (read from the expected difference), code (from delta rounded to the
    nearest count), codes (every code the counts can give), in_range (the rounded delta))."""
    f_a, f_b = levels(curve, vdd, dv)
    d_exp = expected_count(f_a, f_ref) - expected_count(f_b, f_ref)
    ds = deltas(f_a, f_b, f_ref)
    d_mid = int(math.floor(d_exp + 0.5))
    return dict(f_a_hz=f_a, f_b_hz=f_b, delta=d_exp, deltas=ds, kvco_hz_per_v=kvco_read(d_exp),
                code=code_for(d_mid, band, num), codes=sorted({code_for(d, band, num) for d in ds}),
                in_range=KCAL_DMIN <= d_mid <= KCAL_DMAX)


def sweep(sets, nums):
    """Loop rows of saved parameter sets with KCAL's code at each KCAL_NUM: one line a value."""
    from . import params as P
    prepared = []
    for p in sets:
        P.validate(p)
        curves = {b["band"]: linear.tuning_curve(b) for b in p["bands"] if b.get("sb", 1) == 1}
        prepared.append((p, curves, dv_at(p["icp_unit_a"] * p["r1_ohm"])))
    for num in nums:
        points = []
        for p, curves, dv in prepared:
            def codes(band, f_target, p=p, curves=curves, dv=dv):
                f_ref = (f_target or N_DIV * F_REF) / N_DIV
                return measure(curves[band], p["vdd"], band, f_ref=f_ref, dv=dv, num=num)["codes"]
            r = linear.loop_rows(p, codes=codes)
            points.append((p["corner"], p["temp_c"], r["bw_min_hz"] / 1e6, r["bw_max_hz"] / 1e6, r["peaking_db"]))
        yield num, points


def spread(p, icp_kvco=None):
    """The bandwidth span (MHz) inside one parameter set with an unquantised code, I_cp = icp_kvco / KVCO, for
    two readings of KVCO: KCAL's two-level secant of each band, and the local slope at each lock point. icp_kvco
    defaults to KCAL_NUM counts times I_unit times 1.5625 MHz/V. The set's detector gain enters the loop, not
    the code."""
    from . import params as P
    icp_kvco = icp_kvco or KCAL_NUM * p["icp_unit_a"] * kvco_read(1)
    dv = dv_at(p["icp_unit_a"] * p["r1_ohm"])
    out = {}
    for reading in ("secant", "local"):
        bws = []
        for r in linear.reachable(p):
            curve = linear.tuning_curve(next(b for b in p["bands"] if b["band"] == r["band"] and b.get("sb", 1) == 1))
            f_a, f_b = levels(curve, p["vdd"], dv)
            for cv in P.c_vtune_values(p, r["band"], 1):
                c2t = linear.c2_total(p["c2_f"], cv)
                for _, _, k in r["points"]:
                    kv = (f_a - f_b) / dv if reading == "secant" else k
                    bw, _ = linear.bw_peaking(icp_kvco / kv, k, p["r1_ohm"], p["c1_f"], c2t, p["n_div"], p["f_ref"],
                                              gain=p["detector_gain"])
                    bws.append(bw / 1e6)
        out[reading] = (min(bws), max(bws))
    return out


def main(argv=None):
    import sys
    from . import params as P, rows
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "--spread":
        print("# bandwidth span (MHz) inside each set with an unquantised code from KCAL's secant and from the "
              f"local slope at each lock point, KCAL_NUM {KCAL_NUM}", flush=True)
        for f in argv[1:]:
            p = P.load(f)
            sp = spread(p)
            print(f"{p['corner']} {p['temp_c']:.0f}: " + ", ".join(f"{k} {a:.2f}-{b:.2f} ({b / a:.2f} : 1)"
                                                                  for k, (a, b) in sp.items()), flush=True)
        return
    if len(argv) < 3:
        raise SystemExit("python -m model.kcal FIRST LAST STEP params.json ... | --spread params.json ...")
    first, last, step = (int(x) for x in argv[:3])
    sets = [P.load(f) for f in argv[3:]]
    print(f"# KCAL_NUM {first} .. {last}: worst bandwidth (MHz) and peaking (dB) over {len(sets)} parameter sets, "
          "then each set's corner, temperature, bw_min-bw_max/peaking", flush=True)
    for num, pts in sweep(sets, range(first, last + 1, step)):
        lo, hi, pk = min(x[2] for x in pts), max(x[3] for x in pts), max(x[4] for x in pts)
        met = lo >= rows.BW_LO_MHZ and hi <= rows.BW_HI_MHZ and pk <= PEAKING_MAX_DB
        print(f"{num}: bw {lo:.3f} .. {hi:.3f}, peaking {pk:.3f}, rows {'met' if met else 'missed'} | "
              + " ".join(f"{c} {t:.0f}: {a:.2f}-{b:.2f}/{k:.2f}" for c, t, a, b, k in pts), flush=True)


if __name__ == "__main__":
    main()
