#!/usr/bin/env python3
"""Behavioural Monte Carlo of the Vcm-based (merged-capacitor) SAR DAC, the independent check of
blocks/mismatch/size_dac.tcl (which linearises a transition formula; nothing here uses it).

usage: dac_mc.py [--bits 10] [--sigma-u PCT] [--draws 4000] [--seed 4000] [--fault "P 8 -1"]

Every unit capacitor of both sides is drawn (relative sigma sigma_u); cap c_j is the sum of its 2^j
units, plus one dummy unit a side. The SAR itself runs on the two top plates: top-plate sampling
leaves +/-Vid/2 on them (bottom plates at vcm), the MSB is decided with no switching, then after
each decision cap c_j's bottom plate goes from vcm to vrefn on the higher side and to vrefp on the
other, moving each top plate by (vref - vcm) c_j/C_T. Each code's lower transition is found by
bisection of Vid on the SAR output (code >= k), per draw; DNL and INL use the endpoint fit:
LSB_avg = (T(2^N-1) - T(1))/(2^N-2), DNL(k) = (T(k+1)-T(k))/LSB_avg - 1,
INL(k) = (T(k)-T(1))/LSB_avg - (k-1) (INL at the lower transition of code k).
--fault adds deterministic errors {side j units ...} (j = d: the dummy); with --sigma-u 0 and one
draw it prints the signed DNL/INL of that fault alone.
"""
import argparse
import os

for v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(v, "1")   # one core
import numpy as np  # noqa: E402

VREF = 1.8


def caps(bits, draws, su, rng, fault):
    """-> cp, cn (draws, bits): c_0..c_{bits-2}, dummy, in units"""
    n = 1 << (bits - 1)
    starts = [(1 << j) - 1 for j in range(bits - 1)] + [n - 1]
    out = []
    for side in "PN":
        u = 1.0 + su * rng.standard_normal((draws, n)) if su > 0 else np.ones((draws, n))
        c = np.add.reduceat(u, starts, axis=1)
        f = fault.split()
        for s, j, d in zip(f[0::3], f[1::3], f[2::3]):
            if s == side:
                c[:, bits - 1 if j == "d" else int(j)] += float(d)
        out.append(c)
    return out


def sar(vid, cp, cn, bits):
    """SAR conversion of vid (D, K) with caps cp, cn (D, bits) -> codes (D, K)"""
    ap = (VREF / 2) * cp / cp.sum(axis=1, keepdims=True)
    an = (VREF / 2) * cn / cn.sum(axis=1, keepdims=True)
    vp, vn = vid / 2, -vid / 2           # top plates after sampling, relative to vcm
    d = vp > vn
    code = d.astype(np.int32) << (bits - 1)
    for j in range(bits - 2, -1, -1):
        sp, sn = ap[:, j:j + 1], an[:, j:j + 1]
        vp = vp + np.where(d, -sp, sp)     # higher side: c_j to vrefn; lower: to vrefp
        vn = vn + np.where(d, sn, -sn)
        d = vp > vn
        code += d.astype(np.int32) << j
    return code


def transitions(cp, cn, bits, iters=24):
    """lower transition of every code 1..2^N-1, (D, 2^N-1), in ideal LSB (to 1e-6 LSB)"""
    lsb = 2 * VREF / (1 << bits)
    k = np.arange(1, 1 << bits)
    ideal = (k - (1 << (bits - 1))) * lsb
    D = cp.shape[0]
    lo = np.tile(ideal - 8 * lsb, (D, 1))
    hi = np.tile(ideal + 8 * lsb, (D, 1))
    for _ in range(20):  # widen until code(lo) < k <= code(hi) everywhere
        bl, bh = sar(lo, cp, cn, bits) >= k, sar(hi, cp, cn, bits) < k
        if not bl.any() and not bh.any():
            break
        w = hi - lo
        lo = np.where(bl, lo - w, lo)
        hi = np.where(bh, hi + w, hi)
    else:
        raise SystemExit("dac_mc: cannot bracket the transitions")
    for _ in range(iters):
        mid = 0.5 * (lo + hi)
        up = sar(mid, cp, cn, bits) >= k
        hi = np.where(up, mid, hi)
        lo = np.where(up, lo, mid)
    return 0.5 * (lo + hi) / lsb


def linearity(t, bits):
    k = np.arange(1, 1 << bits)
    lsb = (t[:, -1:] - t[:, :1]) / ((1 << bits) - 2)
    dnl = np.zeros((t.shape[0], 1 << bits))
    inl = np.zeros_like(dnl)
    dnl[:, 1:-1] = (t[:, 1:] - t[:, :-1]) / lsb - 1
    inl[:, 1:] = (t - t[:, :1]) / lsb - (k - 1)
    return dnl, inl


def carries(bits):
    return [c + o for c in (1 << (bits - 3), 1 << (bits - 2), 1 << (bits - 1), 3 << (bits - 2))
            for o in (-1, 0)]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--bits", type=int, default=10)
    ap.add_argument("--sigma-u", type=float, default=0.0, help="one unit's relative sigma, %%")
    ap.add_argument("--draws", type=int, default=4000)
    ap.add_argument("--seed", type=int, default=4000)
    ap.add_argument("--fault", default="")
    ap.add_argument("--chunk", type=int, default=25)
    a = ap.parse_args()
    if a.sigma_u == 0:
        a.draws = 1
    rng = np.random.default_rng(a.seed)
    cp, cn = caps(a.bits, a.draws, a.sigma_u / 100, rng, a.fault)
    dnl, inl = [], []
    for i in range(0, a.draws, a.chunk):
        d, n = linearity(transitions(cp[i:i + a.chunk], cn[i:i + a.chunk], a.bits), a.bits)
        dnl.append(d)
        inl.append(n)
    dnl, inl = np.vstack(dnl), np.vstack(inl)
    print("dac_mc: bits %d, draws %d, sigma_u %.4f %%, seed %d%s" % (
        a.bits, a.draws, a.sigma_u, a.seed, ", fault {%s}" % a.fault if a.fault else ""))
    if a.draws == 1:
        for c in carries(a.bits):
            print("fault_dnl %d %+.5f" % (c, dnl[0, c]))
        for name, x in (("dnl", dnl[0]), ("inl", inl[0])):
            c = int(np.argmax(np.abs(x)))
            print("fault_%s_worst %+.5f code %d" % (name, x[c], c))
        return
    for name, x in (("dnl", dnl), ("inl", inl)):
        s = x.std(axis=0, ddof=1)
        for c in carries(a.bits):
            print("sigma_%s %d %.5f" % (name, c, s[c]))
        c = int(np.argmax(s))
        print("sigma_%s_max %.5f code %d" % (name, s[c], c))


if __name__ == "__main__":
    main()
