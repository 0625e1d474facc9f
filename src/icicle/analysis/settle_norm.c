/* The settling-time search of icicle.analysis.budget.settle_norm, in C.
 *
 * The error envelope env(t) = sum_i amp[i] exp(sig[i] t) (the closed loop's residues and pole
 * real parts, summed in order from 0): the time doubles from 1 until env falls to eps (past
 * 1e6: no settling, +inf), then 60 halvings of the bracket; returns its upper end.  The same
 * operations in the same order as the Python it replaces, on IEEE doubles (built without
 * fast-math or contraction): the same bits (tests/test_dsm.py holds it to the Python form).
 */
#include <math.h>

static double env(const double *amp, const double *sig, int n, double t)
{
    double s = 0.0;
    for (int i = 0; i < n; i++)
        s += amp[i] * exp(sig[i] * t);
    return s;
}

double settle_search(const double *amp, const double *sig, int n, double eps)
{
    double lo = 0.0, hi = 1.0;
    while (env(amp, sig, n, hi) > eps) {
        hi *= 2;
        if (hi > 1e6)
            return INFINITY;
    }
    for (int k = 0; k < 60; k++) {
        double m = (lo + hi) / 2;
        if (env(amp, sig, n, m) > eps)
            lo = m;
        else
            hi = m;
    }
    return hi;
}
