#!/usr/bin/env python3
"""Pelgrom and Croon fits of the matched-pair Monte Carlo written by run.tcl.

usage: fit.py OUTDIR   (reads OUTDIR/setup.txt, OUTDIR/job*/lin_*.txt, sat_*.txt;
                        writes OUTDIR/fit.tcl and OUTDIR/report.md)
"""
import glob
import os
import sys

import numpy as np

VG_CROON = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2]


def die(msg):
    print("fit: " + msg, file=sys.stderr)
    sys.exit(1)


def read_setup(out):
    rows = [l.split() for l in open(os.path.join(out, "setup.txt")) if not l.startswith("#")]
    seed0, runs, jobs = (int(x) for x in rows[0][:3])
    vlin, vsat = float(rows[0][3]), float(rows[0][4])
    devs = [(t, int(i), s, float(w), float(l)) for t, i, s, w, l in rows[1:]]
    return seed0, runs, jobs, vlin, vsat, devs


def load(out, kind, seeds, ncol):
    """-> sweep (npts,), currents (runs, npts, ncol)"""
    data = []
    for s in seeds:
        f = glob.glob(os.path.join(out, "job*", "%s_%d.txt" % (kind, s)))
        if len(f) != 1:
            die("missing or duplicate %s data for seed %d" % (kind, s))
        a = np.loadtxt(f[0], skiprows=1)
        if a.ndim != 2 or a.shape[1] != ncol + 1 or not np.all(np.isfinite(a)):
            die("bad data in " + f[0])
        data.append(a)
    if len({a.shape for a in data}) != 1:
        die("%s sweeps differ in length" % kind)
    return data[0][:, 0], np.array([a[:, 1:] for a in data])


def maxgm(vg, i, vds):
    """Max-gm extrapolation (seed 000 sec. 3.1): Vt, beta of one linear-region curve."""
    gm = np.gradient(i, vg)
    k = int(np.clip(np.argmax(gm), 1, len(vg) - 2))
    # parabola through the three points round the peak, so Vt is not quantised to the grid
    y0, y1, y2 = gm[k - 1], gm[k], gm[k + 1]
    den = y0 - 2 * y1 + y2
    d = 0.5 * (y0 - y2) / den if den != 0 else 0.0
    d = float(np.clip(d, -1, 1))
    h = vg[1] - vg[0]
    vpk = vg[k] + d * h
    gmax = y1 - 0.25 * (y0 - y2) * d
    ipk = np.interp(vpk, vg, i)
    return vpk - ipk / gmax - vds / 2, gmax / vds


def fit_pelgrom(x, s):
    """sigma = A x, least squares through the origin."""
    a = float(np.sum(x * s) / np.sum(x * x))
    return a, rms_rel(a * x, s)


def fit_const(x, s):
    """sigma^2 = (A x)^2 + s0^2 (seed 001 eq. 4/5), weighted so each point counts
    by its relative error rather than by its size."""
    m = np.column_stack([x * x, np.ones_like(x)]) / (s * s)[:, None]
    (a2, c2), *_ = np.linalg.lstsq(m, np.ones_like(x), rcond=None)
    if c2 < 0:  # no floor in the data: fall back to the pure law, same weighting
        c2 = 0.0
        a2 = float(np.sum(x * x / s**2) / np.sum(x**4 / s**4))
    a, s0 = float(np.sqrt(max(a2, 0.0))), float(np.sqrt(c2))
    return a, s0, rms_rel(np.sqrt((a * x) ** 2 + s0**2), s)


def fit_per_length(p):
    """A_VT per gate length from the W >= 1 um points, each weighted by its relative
    error. The kit's nfet model scales Vt mismatch up at short L and narrow W
    (pocket implants, cf. seed 000 sec. 3), which one A over all L cannot hold;
    sizing never uses sub-micron widths, so those points stay out."""
    out = {}
    for l in sorted(set(p[:, 1])):
        q = p[(p[:, 1] == l) & (p[:, 0] >= 1)]
        if len(q):
            x, s = 1 / np.sqrt(q[:, 0] * q[:, 1]), q[:, 2]
            out[float(l)] = float(np.sum(x / s) / np.sum(x * x / s**2))
    return out


def rms_rel(f, s):
    return float(np.sqrt(np.mean((f / s - 1) ** 2)))


def main():
    if len(sys.argv) != 2:
        die("usage: fit.py OUTDIR")
    out = sys.argv[1]
    seed0, runs, jobs, vlin, vsat, devs = read_setup(out)
    seeds = list(range(seed0, seed0 + runs))
    vl, il = load(out, "lin", seeds, len(devs))
    vs, isat = load(out, "sat", seeds, len(devs))
    col = {(t, i, s): c for c, (t, i, s, w, l) in enumerate(devs)}
    geo = {}
    for t, i, s, w, l in devs:
        geo[(t, i)] = (w, l)

    res, croon, fits = {}, [], {}
    for typ, t in (("nfet", "n"), ("pfet", "p")):
        idx = sorted(i for (tt, i) in geo if tt == t)
        pts = []
        for i in idx:
            w, l = geo[(t, i)]
            ca, cb = col[(t, i, "a")], col[(t, i, "b")]
            va, ba = np.array([maxgm(vl, il[r, :, ca], vlin) for r in range(runs)]).T
            vb, bb = np.array([maxgm(vl, il[r, :, cb], vlin) for r in range(runs)]).T
            svt = float(np.std(va - vb, ddof=1)) * 1e3           # mV
            sb = float(np.std((ba - bb) / (0.5 * (ba + bb)), ddof=1)) * 1e2  # %
            vt = float(np.mean(np.r_[va, vb]))
            pts.append((w, l, svt, sb, vt))
            # Croon: gm/Id of the mean device, sigmas from the linear extraction
            ia, ib = isat[:, :, ca], isat[:, :, cb]
            imean = np.mean(np.r_[ia, ib], axis=0)
            gmid = np.gradient(imean, vs) / imean
            for vg in VG_CROON:
                k = int(np.argmin(np.abs(vs - vg)))
                sim = float(np.std((ia[:, k] - ib[:, k]) / (0.5 * (ia[:, k] + ib[:, k])), ddof=1)) * 1e2
                pred = float(np.sqrt(sb**2 + (gmid[k] * svt * 1e-3 * 1e2) ** 2))
                croon.append((typ, w, l, float(vs[k]), float(gmid[k]), sim, pred, pred / sim - 1))
        res[typ] = pts
        p = np.array(pts)
        x = 1 / np.sqrt(p[:, 0] * p[:, 1])
        f = {}
        f["avt"], f["rms_vt"] = fit_pelgrom(x, p[:, 2])
        f["avt_c"], f["s0vt"], f["rms_vt_c"] = fit_const(x, p[:, 2])
        f["abeta"], f["rms_beta"] = fit_pelgrom(x, p[:, 3])
        f["abeta_c"], f["s0beta"], f["rms_beta_c"] = fit_const(x, p[:, 3])
        for l, a in fit_per_length(p).items():
            f["avt_l%g" % l] = a
            f["vt_l%g" % l] = float(np.mean(p[p[:, 1] == l, 4]))
        fits[typ] = f

    worst = max(croon, key=lambda r: abs(r[7]))
    # Croon is first order in dVt: judge it separately where sigma(dId/Id) < 30 %
    small = [r for r in croon if r[5] < 30] or croon
    worst_s = max(small, key=lambda r: abs(r[7]))
    stat = 1 / np.sqrt(2 * (runs - 1))  # relative standard error of one sigma estimate
    write_tcl(out, fits, res, seed0, runs, worst, worst_s)
    write_report(out, fits, res, croon, worst, worst_s, seed0, runs, jobs, vlin, vsat, stat)

    for typ in ("nfet", "pfet"):
        f = fits[typ]
        print("%s  A_VT %.2f mV.um (rms %.1f%%) | A_VT %.2f mV.um, s0 %.3f mV (rms %.1f%%)"
              % (typ, f["avt"], 100 * f["rms_vt"], f["avt_c"], f["s0vt"], 100 * f["rms_vt_c"]))
        print("      A_beta %.3f %%.um (rms %.1f%%) | A_beta %.3f %%.um, s0 %.3f %% (rms %.1f%%)"
              % (f["abeta"], 100 * f["rms_beta"], f["abeta_c"], f["s0beta"], 100 * f["rms_beta_c"]))
        print("      A_VT per L (W>=1): " + ", ".join(
            "L=%s: %.2f" % (k[5:], v) for k, v in sorted(f.items()) if k.startswith("avt_l")))
        for w, l, svt, sb, vt in res[typ]:
            print("      W %5.2f L %4.2f  WL %6.3f  sVT %6.2f mV  sB %6.3f %%  Vt %.3f V"
                  % (w, l, w * l, svt, sb, vt))
    print("Croon worst: %s W %g L %g Vgs %.2f sim %.2f%% pred %.2f%% err %+.1f%% (1-sigma stat %.0f%%)"
          % (worst[0], worst[1], worst[2], worst[3], worst[5], worst[6], 100 * worst[7], 100 * stat))
    print("Croon worst where sigma(dId/Id) < 30%%: %s W %g L %g Vgs %.2f err %+.1f%%"
          % (worst_s[0], worst_s[1], worst_s[2], worst_s[3], 100 * worst_s[7]))


def write_tcl(out, fits, res, seed0, runs, worst, worst_s):
    with open(os.path.join(out, "fit.tcl"), "w") as h:
        h.write("# generated by blocks/mismatch/fit.py; do not edit\n")
        h.write("# avt mV*um, abeta %*um, s0vt mV, s0beta %; *_c = with constant term\n")
        h.write("set fit(runs) %d\nset fit(seed0) %d\nset fit(seeds) {%d %d}\n"
                % (runs, seed0, seed0, seed0 + runs - 1))
        for typ, f in fits.items():
            for k in sorted(f):
                h.write("set fit(%s,%s) %.4g\n" % (typ, k, f[k]))
        h.write("set fit(croon,worst) %.4g\nset fit(croon,worst_small) %.4g\n" % (worst[7], worst_s[7]))
        h.write("# per-geometry points: W L sigma_dVt(mV) sigma_dbeta/beta(%)\n")
        for typ, pts in res.items():
            h.write("set fit(%s,points) {%s}\n"
                    % (typ, " ".join("{%g %g %.4g %.4g}" % q[:4] for q in pts)))


def write_report(out, fits, res, croon, worst, worst_s, seed0, runs, jobs, vlin, vsat, stat):
    L = ["# Mismatch fits (sky130 nfet_01v8 / pfet_01v8, tt_mm)", "",
         "%d Monte Carlo runs, seeds %d..%d, %d ngspice process(es). Vt by max-gm "
         "extrapolation at |Vds| = %g V, beta = gm_max/|Vds|; saturation currents at "
         "|Vds| = %g V. One-sigma statistical error of each sigma point: %.0f %%."
         % (runs, seed0, seed0 + runs - 1, jobs, vlin, vsat, 100 * stat), "",
         "## Fits", "",
         "| type | A_VT mV.um | rms | A_VT (const) mV.um | s0 mV | rms | A_beta %.um | rms | A_beta (const) %.um | s0 % | rms |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for typ, f in fits.items():
        L.append("| %s | %.2f | %.1f%% | %.2f | %.3f | %.1f%% | %.3f | %.1f%% | %.3f | %.3f | %.1f%% |"
                 % (typ, f["avt"], 100 * f["rms_vt"], f["avt_c"], f["s0vt"], 100 * f["rms_vt_c"],
                    f["abeta"], 100 * f["rms_beta"], f["abeta_c"], f["s0beta"], 100 * f["rms_beta_c"]))
    L += ["", "A_VT per gate length (points with W >= 1 um, relative weighting), mV.um:", ""]
    for typ, f in fits.items():
        L.append("- %s: " % typ + ", ".join("L=%s um: %.2f" % (k[5:], v)
                                            for k, v in sorted(f.items()) if k.startswith("avt_l")))
    L += ["", "## Per-geometry points", "",
          "| type | W um | L um | WL um2 | sigma dVt mV | Pelgrom | const | sigma dbeta/beta % | mean Vt V |",
          "|---|---|---|---|---|---|---|---|---|"]
    for typ, pts in res.items():
        f = fits[typ]
        for w, l, svt, sb, vt in pts:
            x = 1 / np.sqrt(w * l)
            L.append("| %s | %g | %g | %.3f | %.2f | %.2f | %.2f | %.3f | %.3f |"
                     % (typ, w, l, w * l, svt, f["avt"] * x,
                        np.hypot(f["avt_c"] * x, f["s0vt"]), sb, vt))
    L += ["", "## Croon check", "",
          "sigma(dId/Id)^2 = sigma(dbeta/beta)^2 + (gm/Id)^2 sigma(dVt)^2, gm/Id of the mean "
          "device, sigmas from the linear-region extraction. Worst relative error: "
          "**%+.1f %%** (%s W=%g L=%g Vgs=%.2f V); where sigma(dId/Id) < 30 %% (first-order "
          "model valid): **%+.1f %%** (%s W=%g L=%g Vgs=%.2f V)."
          % (100 * worst[7], worst[0], worst[1], worst[2], worst[3],
             100 * worst_s[7], worst_s[0], worst_s[1], worst_s[2], worst_s[3]), "",
          "| type | W | L | Vgs V | gm/Id 1/V | sim % | Croon % | err |", "|---|---|---|---|---|---|---|---|"]
    for typ, w, l, vg, g, sim, pred, e in croon:
        L.append("| %s | %g | %g | %.2f | %.2f | %.3f | %.3f | %+.1f%% |" % (typ, w, l, vg, g, sim, pred, 100 * e))
    with open(os.path.join(out, "report.md"), "w") as h:
        h.write("\n".join(L) + "\n")


if __name__ == "__main__":
    main()
