/* The per-sample loop of the behavioural delta-sigma model (icicle.analysis.dsm, _loop), in C.
 *
 * The same operations in the same order as the model's equations (dsm.py, module docstring),
 * on IEEE doubles: built without fast-math and without contraction (-ffp-contract=off), it
 * gives the same bits as the equations evaluated one sample at a time on Python floats
 * (tests/test_dsm.py holds it to such a reference).
 *
 * Settling of a step dy (Vref units) of one integrator, parameters s[0..5]:
 *   s[0] 1 when the integrator settles with an error, 0 when it settles fully
 *   s[1] tau (s), s[2] exp(-ts / tau), s[3] slew rate (Vref / s), s[4] knee = rate x tau,
 *   s[5] kick (the output's wrong-way jump per unit step); ts (s) is shared.
 */
#include <math.h>
#include <stddef.h>

static double settle_error(const double *s, double ts, double dy)
{
    double tau = s[1], lin = s[2], srv = s[3], knee = s[4], kick = s[5];
    double a = fabs(dy) * (1.0 + kick);
    double e, tsl;
    if (a <= knee)
        return dy > 0 ? a * lin : -a * lin;
    tsl = (a - knee) / srv;
    if (tsl >= ts)
        e = a - srv * ts;
    else
        e = knee * (tau > 0 ? exp(-(ts - tsl) / tau) : 0.0);
    return dy > 0 ? e : -e;
}

/* Runs n samples.  u: integrator-1 input (signal and its noise), nz: integrator-2 input noise,
 * dl: the comparator sum's direct term (0 in CIFB); out: the bits (+-1); y1o, y2o, wo: the
 * states before each decision, or NULL. */
void dsm_loop(long n, const double *u, const double *nz, const double *dl, double c1,
              double a1g, double a2g, double f1, double f2, double pl1, double pl2,
              const double *s1, const double *s2, double ts, double off, double hh,
              double clip, double *out, double *y1o, double *y2o, double *wo)
{
    double y1 = 0.0, y2 = 0.0, vprev = 1.0;
    for (long i = 0; i < n; i++) {
        double w = y2 + c1 * y1 + dl[i];
        double d = w - off;
        double v, dy1, dy2;
        if (d > hh)
            v = 1.0;
        else if (d < -hh)
            v = -1.0;
        else
            v = vprev;
        vprev = v;
        out[i] = v;
        if (y1o) {
            y1o[i] = y1;
            y2o[i] = y2;
            wo[i] = w;
        }
        dy1 = a1g * u[i] - f1 * v + (pl1 - 1.0) * y1;
        dy2 = a2g * (y1 + nz[i]) - f2 * v + (pl2 - 1.0) * y2;
        if (s1[0] != 0.0)
            dy1 -= settle_error(s1, ts, dy1);
        if (s2[0] != 0.0)
            dy2 -= settle_error(s2, ts, dy2);
        y1 += dy1;
        y2 += dy2;
        if (y1 > clip)
            y1 = clip;
        else if (y1 < -clip)
            y1 = -clip;
        if (y2 > clip)
            y2 = clip;
        else if (y2 < -clip)
            y2 = -clip;
    }
}
