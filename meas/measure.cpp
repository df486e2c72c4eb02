// measure.cpp: the kabel-octa measurements (see measure.h).
//
// Common ground of all measures
// -----------------------------
// The signal is the difference p - n of a differential pair, sampled at the
// simulator's own (non-uniform) time points. Its rising edges are its upward
// zero crossings, each placed by the root of the cubic through the four
// samples around the sign change, with a hysteresis band (default 1 mV) so
// that numerical noise on a flat signal gives no edges. A measure works on a
// window [from, to] in seconds that must lie inside the data.
//
// Spur method (measure_spur)
// --------------------------
// 1. The window must span a whole number Nr of reference periods:
//    W = to - from, |W fref - Nr| <= 1e-3.
// 2. The carrier frequency f0 is n fref with --locked, else the frequency of
//    a straight-line fit of the rising-edge times in the window.
// 3. p - n is resampled uniformly by cubic interpolation at M = ceil(128 W f0)
//    points tau_m = from + m W/M, m = 0..M-1 (at least 128 points a carrier
//    cycle, so no harmonic up to the 63rd aliases near the carrier).
// 4. A periodic Hann window w_m = 0.5 - 0.5 cos(2 pi m/M) is applied and the
//    DFT is taken at single frequencies:
//        X(f) = sum_m w_m y_m exp(-j 2 pi f (tau_m - from)),
//    amplitude A(f) = 2 |X(f)| / sum_m w_m.
//    Because W is a whole number of reference periods, a tone at f0 + i fref
//    puts nothing into the DFT at f0 + k fref (k != i) under this window; the
//    window also keeps the carrier's negative-frequency image and harmonics
//    out of the sidebands. Tones at the evaluated frequencies all see the
//    same window gain, so the ratios below are exact for them.
// 5. spur_kK_lo_dbc = 20 log10(A(f0 - K fref) / A(f0)),
//    spur_kK_hi_dbc = 20 log10(A(f0 + K fref) / A(f0)), K = 1..4;
//    spur_dbc = the largest of the eight. A sideband below -400 dBc is
//    printed as -400. A carrier amplitude A(f0) under the hysteresis level
//    means no carrier: the measure fails (DR-12).
#include "measure.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <limits>

namespace kmeas {

namespace {

const double kNaN = std::numeric_limits<double>::quiet_NaN();
const double kPi = 3.14159265358979323846;
const std::size_t kMinEdges = 3;

// Result with every figure of a subcommand present and NaN.
Result blank(const std::string& sub, bool with_ppm) {
    Result r;
    for (const auto& name : figure_names(sub, with_ppm)) r.add(name, kNaN);
    return r;
}

void set(Result& r, const std::string& name, double v) {
    for (auto& f : r.figures)
        if (f.first == name) {
            f.second = v;
            return;
        }
    r.add(name, v);
}

// Index i with t[i] <= x < t[i+1], clamped to [0, N-2].
std::size_t locate(const std::vector<double>& t, double x) {
    auto it = std::upper_bound(t.begin(), t.end(), x);
    std::size_t i = (it == t.begin()) ? 0 : static_cast<std::size_t>(it - t.begin()) - 1;
    if (i > t.size() - 2) i = t.size() - 2;
    return i;
}

// First index of the four-point stencil for the interval [i, i+1].
std::size_t stencil(std::size_t i, std::size_t n) {
    std::size_t j = (i >= 1) ? i - 1 : 0;
    if (j + 4 > n) j = n - 4;
    return j;
}

// A number for a message, in %g form (std::to_string prints 0.000000 for ns).
std::string num(double v) {
    char b[32];
    std::snprintf(b, sizeof b, "%.6g", v);
    return b;
}

long floor_div(long a, long b) {
    long q = a / b;
    if ((a % b != 0) && ((a < 0) != (b < 0))) --q;
    return q;
}

// Angle in degrees wrapped into [0, 360).
double wrap360(double d) {
    d = std::fmod(d, 360.0);
    if (d < 0) d += 360.0;
    if (d >= 360.0) d -= 360.0;
    return d;
}

// Angle in degrees wrapped into (-180, 180].
double wrap180(double d) {
    d = wrap360(d);
    if (d > 180.0) d -= 360.0;
    return d;
}

}  // namespace

Result& Result::fail(const std::string& why) {
    ok = false;
    err = why;
    for (auto& f : figures) f.second = kNaN;
    return *this;
}

std::vector<std::string> figure_names(const std::string& sub, bool with_ppm) {
    if (sub == "edges") return {"count"};
    if (sub == "freq") {
        std::vector<std::string> v = {"freq_ghz", "period_ps"};
        if (with_ppm) v.push_back("freq_err_ppm");
        v.push_back("count");
        return v;
    }
    if (sub == "spur") {
        std::vector<std::string> v;
        for (int k = 1; k <= 4; ++k) {
            v.push_back("spur_k" + std::to_string(k) + "_lo_dbc");
            v.push_back("spur_k" + std::to_string(k) + "_hi_dbc");
        }
        v.push_back("spur_dbc");
        v.push_back("f0_ghz");
        v.push_back("carrier_v");
        return v;
    }
    if (sub == "dj") return {"dj_pp_ps", "repeats", "periods_used", "positions"};
    if (sub == "djparts") {
        std::vector<std::string> v;
        for (int k = 0; k < 8; ++k) v.push_back("dj_out" + std::to_string(k) + "_ps");
        v.push_back("dj_common_ps");
        v.push_back("dj_spacing_ps");
        for (int k = 0; k < 8; ++k) v.push_back("dj_spacing_out" + std::to_string(k) + "_ps");
        v.push_back("periods_used");
        v.push_back("positions");
        return v;
    }
    if (sub == "spacing") {
        std::vector<std::string> v;
        for (int k = 0; k < 8; ++k) v.push_back("spacing_" + std::to_string(k) + "_deg");
        v.push_back("err_deg");
        v.push_back("freq_ghz");
        return v;
    }
    if (sub == "mode") {
        std::vector<std::string> v;
        for (int k = 0; k < 4; ++k) v.push_back("lag_" + std::to_string(k) + "_deg");
        v.push_back("freq_ghz");
        v.push_back("wanted_mode");
        return v;
    }
    return {};
}

// ---------------------------------------------------------------------------
// Interpolation, edges and fits

double lagrange4(const double* t, const double* y, double x) {
    double sum = 0;
    for (int i = 0; i < 4; ++i) {
        double w = 1;
        for (int j = 0; j < 4; ++j)
            if (j != i) w *= (x - t[j]) / (t[i] - t[j]);
        sum += w * y[i];
    }
    return sum;
}

double interp(const Signal& s, double x) {
    const std::size_t n = s.t.size();
    std::size_t i = locate(s.t, x);
    if (n < 4) {
        double u = (x - s.t[i]) / (s.t[i + 1] - s.t[i]);
        return s.y[i] + u * (s.y[i + 1] - s.y[i]);
    }
    std::size_t j = stencil(i, n);
    // Times relative to the interval start keep the cubic well conditioned.
    double tt[4], yy[4];
    for (int m = 0; m < 4; ++m) {
        tt[m] = s.t[j + m] - s.t[i];
        yy[m] = s.y[j + m];
    }
    return lagrange4(tt, yy, x - s.t[i]);
}

// Root of the interpolating cubic on [t[i], t[i+1]], where y[i] < 0 <= y[i+1].
static double crossing(const Signal& s, std::size_t i) {
    const std::size_t n = s.t.size();
    const double t0 = s.t[i];
    const double h = s.t[i + 1] - t0;
    if (n < 4) return t0 + h * (-s.y[i]) / (s.y[i + 1] - s.y[i]);
    std::size_t j = stencil(i, n);
    double tt[4], yy[4];
    for (int m = 0; m < 4; ++m) {
        tt[m] = s.t[j + m] - t0;
        yy[m] = s.y[j + m];
    }
    // Bisection on the bracket [0, h]: the cubic equals y[i] < 0 at 0 and
    // y[i+1] >= 0 at h, so a root lies inside; 60 halvings reach the
    // resolution of a double.
    double a = 0, b = h;
    for (int it = 0; it < 60; ++it) {
        double m = 0.5 * (a + b);
        if (m <= a || m >= b) break;
        if (lagrange4(tt, yy, m) < 0) a = m; else b = m;
    }
    return t0 + 0.5 * (a + b);
}

std::vector<double> rising_edges(const Signal& s, double from, double to,
                                 const EdgeOpts& o) {
    std::vector<double> out;
    const std::size_t n = s.y.size();
    bool armed = false;         // signal has been at or below -hyst
    bool have = false;          // a candidate crossing awaits +hyst
    double cand = 0;
    for (std::size_t i = 0; i < n; ++i) {
        const double y = s.y[i];
        if (y <= -o.hyst) {
            armed = true;
            have = false;
        }
        if (armed && i > 0 && s.y[i - 1] < 0 && y >= 0) {
            cand = crossing(s, i - 1);
            have = true;
        }
        if (have && y >= o.hyst) {
            if (cand >= from && cand <= to) out.push_back(cand);
            armed = false;
            have = false;
        }
        if (i > 0 && s.t[i - 1] > to && !have) break;
    }
    return out;
}

Line fit_line(const std::vector<double>& x, const std::vector<double>& y) {
    const std::size_t n = x.size();
    double mx = 0, my = 0;
    for (std::size_t i = 0; i < n; ++i) {
        mx += x[i];
        my += y[i];
    }
    mx /= n;
    my /= n;
    double sxx = 0, sxy = 0;
    for (std::size_t i = 0; i < n; ++i) {
        sxx += (x[i] - mx) * (x[i] - mx);
        sxy += (x[i] - mx) * (y[i] - my);
    }
    Line l;
    l.b = sxy / sxx;
    l.a = my - l.b * mx;
    return l;
}

Line fit_edges(const std::vector<double>& edges) {
    // Centre the times on the first edge for precision: times are ~1e-7 s,
    // their spread ~1e-11 s.
    const double t_ref = edges.front();
    std::vector<double> k(edges.size()), dt(edges.size());
    for (std::size_t i = 0; i < edges.size(); ++i) {
        k[i] = static_cast<double>(i);
        dt[i] = edges[i] - t_ref;
    }
    Line l = fit_line(k, dt);
    l.a += t_ref;
    return l;
}

bool check_train(const std::vector<double>& edges, std::size_t min_count,
                 std::string& err) {
    if (edges.size() < min_count) {
        err = "found " + std::to_string(edges.size()) + " rising crossings in the window, need at least " +
              std::to_string(min_count);
        return false;
    }
    std::vector<double> d;
    for (std::size_t i = 1; i < edges.size(); ++i) d.push_back(edges[i] - edges[i - 1]);
    std::vector<double> sorted = d;
    std::nth_element(sorted.begin(), sorted.begin() + sorted.size() / 2, sorted.end());
    const double med = sorted[sorted.size() / 2];
    for (std::size_t i = 0; i < d.size(); ++i)
        if (d[i] < 0.75 * med || d[i] > 1.25 * med) {
            err = "irregular edge train: interval " + std::to_string(i) + " is " +
                  num(d[i] / med) + " of the median (missed or extra edge)";
            return false;
        }
    return true;
}

bool check_window(const Signal& s, double from, double to, std::string& err) {
    if (!(from < to)) {
        err = "empty window: --from must be before --to";
        return false;
    }
    if (from < s.t.front() || to > s.t.back()) {
        err = "window [" + num(from) + ", " + num(to) +
              "] s is outside the data [" + num(s.t.front()) + ", " +
              num(s.t.back()) + "] s (truncated file?)";
        return false;
    }
    return true;
}

double interp_periodic(const std::vector<double>& x, const std::vector<double>& y,
                       double period, double at) {
    double a = std::fmod(at, period);
    if (a < 0) a += period;
    const std::size_t m = x.size();
    if (m == 1) return y[0];
    // i: the last point at or before a; before the first point the left
    // neighbour is the last point one period earlier.
    auto it = std::upper_bound(x.begin(), x.end(), a);
    double xl, yl, xr, yr;
    if (it == x.begin()) {
        xl = x.back() - period;
        yl = y.back();
        xr = x.front();
        yr = y.front();
    } else {
        const std::size_t i = static_cast<std::size_t>(it - x.begin()) - 1;
        xl = x[i];
        yl = y[i];
        if (i + 1 < m) {
            xr = x[i + 1];
            yr = y[i + 1];
        } else {
            xr = x.front() + period;
            yr = y.front();
        }
    }
    if (!(xr > xl)) return yl;
    return yl + (yr - yl) * (a - xl) / (xr - xl);
}

// ---------------------------------------------------------------------------
// edges: rising zero crossings of p - n in [from, to]; count = their number.
// At least one crossing is required.
Result measure_edges(const Signal& s, double from, double to, const EdgeOpts& o,
                     std::vector<double>& edges) {
    Result r = blank("edges", false);
    edges.clear();
    std::string err;
    if (!check_window(s, from, to, err)) return r.fail(err);
    edges = rising_edges(s, from, to, o);
    if (edges.empty()) return r.fail("no rising crossing in the window");
    set(r, "count", static_cast<double>(edges.size()));
    return r;
}

// freq: a least-squares line t_k = a + b k through the rising-edge times in
// the window (at least 3, regular) gives the period b:
//   period_ps = b * 1e12, freq_ghz = 1 / b / 1e9,
//   freq_err_ppm = |1/b - n fref| / (n fref) * 1e6   (a magnitude; with fref),
//   count = number of edges fitted.
Result measure_freq(const Signal& s, double from, double to, double fref, int n,
                    const EdgeOpts& o) {
    Result r = blank("freq", fref > 0);
    std::string err;
    if (!check_window(s, from, to, err)) return r.fail(err);
    std::vector<double> e = rising_edges(s, from, to, o);
    if (!check_train(e, kMinEdges, err)) return r.fail(err);
    const double T = fit_edges(e).b;
    const double f = 1.0 / T;
    set(r, "freq_ghz", f / 1e9);
    set(r, "period_ps", T * 1e12);
    if (fref > 0) {
        const double fn = n * fref;
        set(r, "freq_err_ppm", std::fabs(f - fn) / fn * 1e6);
    }
    set(r, "count", static_cast<double>(e.size()));
    return r;
}

// spur: see the method at the top of this file.
//   spur_kK_lo_dbc, spur_kK_hi_dbc (K = 1..4), spur_dbc = their largest,
//   f0_ghz = the carrier frequency used, carrier_v = carrier amplitude A(f0).
Result measure_spur(const Signal& s, double from, double to, double fref, int n,
                    bool locked, const EdgeOpts& o) {
    Result r = blank("spur", false);
    std::string err;
    if (!check_window(s, from, to, err)) return r.fail(err);
    if (!(fref > 0)) return r.fail("spur needs --fref");
    const double W = to - from;
    const double nref = W * fref;
    const double nr = std::round(nref);
    if (nr < 1 || std::fabs(nref - nr) > 1e-3)
        return r.fail("window is " + num(nref) +
                      " reference periods; it must be a whole number");

    double f0;
    if (locked) {
        f0 = n * fref;
    } else {
        std::vector<double> e = rising_edges(s, from, to, o);
        if (!check_train(e, kMinEdges, err)) return r.fail(err);
        f0 = 1.0 / fit_edges(e).b;
    }
    if (!(f0 - 4 * fref > 0)) return r.fail("carrier below 4 fref");

    const std::size_t M = static_cast<std::size_t>(std::ceil(128.0 * W * f0));
    const double step = W / static_cast<double>(M);
    std::vector<double> y(M), w(M);
    double wsum = 0;
    for (std::size_t m = 0; m < M; ++m) {
        y[m] = interp(s, from + step * static_cast<double>(m));
        w[m] = 0.5 - 0.5 * std::cos(2 * kPi * static_cast<double>(m) / static_cast<double>(M));
        wsum += w[m];
    }
    auto amplitude = [&](double f) {
        std::complex<double> x(0, 0);
        for (std::size_t m = 0; m < M; ++m) {
            const double ph = -2 * kPi * f * step * static_cast<double>(m);
            x += w[m] * y[m] * std::complex<double>(std::cos(ph), std::sin(ph));
        }
        return 2 * std::abs(x) / wsum;
    };
    const double a0 = amplitude(f0);
    if (!(a0 >= o.hyst))
        return r.fail("no carrier: amplitude " + num(a0) + " V at f0 is below " +
                      num(o.hyst) + " V");
    double worst = -std::numeric_limits<double>::infinity();
    for (int k = 1; k <= 4; ++k) {
        const char* side[2] = {"lo", "hi"};
        for (int sgn = 0; sgn < 2; ++sgn) {
            const double f = f0 + (sgn ? 1 : -1) * k * fref;
            const double a = std::max(amplitude(f), a0 * 1e-20);
            const double dbc = 20 * std::log10(a / a0);
            set(r, "spur_k" + std::to_string(k) + "_" + side[sgn] + "_dbc", dbc);
            worst = std::max(worst, dbc);
        }
    }
    set(r, "spur_dbc", worst);
    set(r, "f0_ghz", f0 / 1e9);
    set(r, "carrier_v", a0);
    return r;
}

// dj: periodic deterministic jitter.
// Edges are assigned to the reference: with Te = 1/(n fref), the first edge
// in the window gets slot index i0 = floor((t_first - t0)/Te), the next ones
// i0+1, i0+2, ... (the train is checked to have no missed edge, and its
// fitted period must keep the accumulated slip against Te under half an edge
// over the window). Slot i lies in reference period r = floor(i/n) at
// position j = i - r n. Only reference periods whose n edges are all in the
// window count; of those, the first G*fold are used, G = floor(P/fold)
// whole groups (at least 2). The edge-time error is the edge time minus a
// least-squares line through the used edges; errors are folded onto
// fold*n positions p = ((r - r_first) mod fold) n + j, averaged over the G
// repeats, and
//   dj_pp_ps = max_p mean_p - min_p mean_p   (ps),
//   repeats = G, periods_used = G*fold, positions = fold*n.
Result measure_dj(const Signal& s, double from, double to, double fref, int n,
                  double t0, int fold, const EdgeOpts& o) {
    Result r = blank("dj", false);
    std::string err;
    if (!check_window(s, from, to, err)) return r.fail(err);
    if (!(fref > 0) || n < 1 || fold < 1) return r.fail("dj needs --fref, --n >= 1, --fold >= 1");
    std::vector<double> e = rising_edges(s, from, to, o);
    if (!check_train(e, kMinEdges, err)) return r.fail(err);
    const double Te = 1.0 / (n * fref);
    const double b = fit_edges(e).b;
    const double slip = std::fabs(b - Te) * static_cast<double>(e.size()) / Te;
    if (slip >= 0.5)
        return r.fail("edges do not follow n per reference period: slip of " +
                      num(slip) + " edges over the window");

    const long i0 = static_cast<long>(std::floor((e.front() - t0) / Te));
    const long i_last = i0 + static_cast<long>(e.size()) - 1;
    const long r_first = floor_div(i0 + n - 1, n);         // first r with r n >= i0
    const long r_end = floor_div(i_last + 1, n);           // periods r < r_end end in the window
    const long periods = r_end - r_first;
    const long groups = periods > 0 ? periods / fold : 0;
    if (groups < 2)
        return r.fail("only " + std::to_string(std::max(periods, 0L)) +
                      " whole reference periods in the window: fewer than 2 groups of " +
                      std::to_string(fold));

    const long used_lo = r_first * n - i0;                 // index into e
    const long used_n = groups * fold * n;
    std::vector<double> k(used_n), t(used_n);
    for (long q = 0; q < used_n; ++q) {
        k[q] = static_cast<double>(q);
        t[q] = e[used_lo + q] - e[used_lo];
    }
    const Line l = fit_line(k, t);
    const long npos = static_cast<long>(fold) * n;
    std::vector<double> sum(npos, 0.0);
    for (long q = 0; q < used_n; ++q) {
        const double err_t = t[q] - (l.a + l.b * k[q]);
        sum[q % npos] += err_t;   // q = 0 is slot 0 of period r_first
    }
    double lo = std::numeric_limits<double>::infinity(), hi = -lo;
    for (long p = 0; p < npos; ++p) {
        const double mean = sum[p] / static_cast<double>(groups);
        lo = std::min(lo, mean);
        hi = std::max(hi, mean);
    }
    set(r, "dj_pp_ps", (hi - lo) * 1e12);
    set(r, "repeats", static_cast<double>(groups));
    set(r, "periods_used", static_cast<double>(groups * fold));
    set(r, "positions", static_cast<double>(npos));
    return r;
}

// djparts: the periodic deterministic jitter of the eight phases, split into
// the ring's common part and each output's spacing part (design review F20).
// Outputs 0..7; output k is nominally k/8 of an oscillator period later than
// output 0. With Te = 1/(n fref), Tr = 1/fref:
// 1. Each output's rising edges in the window (at least 3, regular, and
//    following n edges per reference period: slip against Te under half an
//    edge over the window, as dj) get slot indices i = i0, i0+1, ... with
//    i0 = floor((t_first - t0)/Te); slot i is in reference period
//    r = floor(i/n) at position j = i - r n. Only reference periods whose n
//    edges are in the window for all eight outputs count: P of them (at
//    least 2), all used.
// 2. One common time base: a least-squares fit t_kq = a_k + b q over all
//    eight outputs' used edges (q = slot index from the first used period),
//    each output with its own offset a_k (its static spacing error goes into
//    a_k) and one shared period b. Each output's own line must run with the
//    common one: its slope b_k drifts against b by at most Te/32 (a quarter
//    of the 45-degree spacing) over the used edges, or the output is not one
//    of the ring's phases and the measure fails. (A genuine periodic pattern
//    of peak-to-peak pp tilts an own line by less than 1.5 pp/P over the
//    window, so this bound holds for any pattern under Te P/48.)
// 3. The error of each edge is its time less the common line; output k's
//    pattern at position j is the mean of its errors over the P periods, at
//    its place tau_kj = the mean over the periods of the line's time of slot
//    (r, j) less the reference edge t0 + r Tr, wrapped into [0, Tr).
//      dj_out<k>_ps = max_j - min_j of output k's own n pattern points
//    (no interpolation; the dj of one output with fold 1, up to the line).
// 4. The grid is the union of the eight outputs' places (8n points, sorted).
//    Each output's pattern is put on the grid by periodic LINEAR
//    interpolation between its own neighbouring places (wrapping at Tr).
//    Linear because the injection moves the ring within a fraction of Te:
//    the pattern may step between two of an output's points, and a cubic
//    would overshoot there and give a peak-to-peak that no edge shows;
//    linear never leaves the range of the two points it joins. The cost: a
//    smooth pattern of frequency h fref is read low by up to
//    (2 pi h/n)^2/8 of its amplitude between an output's points (0.63% for
//    h = 1, n = 28).
//      common(tau)     = the mean of the eight interpolated patterns,
//      spacing_k(tau)  = output k's interpolated pattern - common(tau),
//      dj_common_ps    = max - min of common over the grid,
//      dj_spacing_out<k>_ps = max - min of spacing_k over the grid,
//      dj_spacing_ps   = the largest of these,
//      periods_used = P, positions = n (pattern points per output).
Result measure_djparts(const std::vector<Signal>& phases, double from, double to,
                       double fref, int n, double t0, const EdgeOpts& o, DjTable* table) {
    Result r = blank("djparts", false);
    const int K = 8;
    if (phases.size() != static_cast<std::size_t>(K)) return r.fail("djparts needs 8 signals");
    if (!(fref > 0) || n < 1) return r.fail("djparts needs --fref and --n >= 1");
    const double Te = 1.0 / (n * fref);
    const double Tr = 1.0 / fref;
    std::string err;
    std::vector<std::vector<double>> e(K);
    std::vector<long> i0(K);
    long r_lo = std::numeric_limits<long>::min(), r_hi = std::numeric_limits<long>::max();
    for (int k = 0; k < K; ++k) {
        const std::string who = "output " + std::to_string(k) + ": ";
        if (!check_window(phases[k], from, to, err)) return r.fail(who + err);
        e[k] = rising_edges(phases[k], from, to, o);
        if (!check_train(e[k], kMinEdges, err)) return r.fail(who + err);
        const double bk = fit_edges(e[k]).b;
        const double slip = std::fabs(bk - Te) * static_cast<double>(e[k].size()) / Te;
        if (slip >= 0.5)
            return r.fail(who + "edges do not follow n per reference period: slip of " +
                          num(slip) + " edges over the window");
        i0[k] = static_cast<long>(std::floor((e[k].front() - t0) / Te));
        const long i_last = i0[k] + static_cast<long>(e[k].size()) - 1;
        r_lo = std::max(r_lo, floor_div(i0[k] + n - 1, n));
        r_hi = std::min(r_hi, floor_div(i_last + 1, n));
    }
    const long P = r_hi - r_lo;
    if (P < 2)
        return r.fail("only " + std::to_string(std::max(P, 0L)) +
                      " whole reference periods common to the eight outputs in the window, need 2");

    // Used edges, relative to the reference edge of the first used period.
    const long N = P * n;
    const double t_ref = t0 + static_cast<double>(r_lo) * Tr;
    std::vector<std::vector<double>> y(K, std::vector<double>(N));
    for (int k = 0; k < K; ++k)
        for (long q = 0; q < N; ++q) y[k][q] = e[k][r_lo * n - i0[k] + q] - t_ref;

    // Common line: shared slope, own offsets.
    const double qbar = 0.5 * static_cast<double>(N - 1);
    std::vector<double> ybar(K, 0.0);
    double sxy = 0, sxx = 0;
    for (int k = 0; k < K; ++k) {
        for (long q = 0; q < N; ++q) ybar[k] += y[k][q];
        ybar[k] /= static_cast<double>(N);
        double own_xy = 0, own_xx = 0;
        for (long q = 0; q < N; ++q) {
            const double dq = static_cast<double>(q) - qbar;
            own_xy += dq * (y[k][q] - ybar[k]);
            own_xx += dq * dq;
        }
        sxy += own_xy;
        sxx += own_xx;
    }
    const double b = sxy / sxx;
    std::vector<double> a(K);
    for (int k = 0; k < K; ++k) {
        a[k] = ybar[k] - b * qbar;
        std::vector<double> qs(N);
        for (long q = 0; q < N; ++q) qs[q] = static_cast<double>(q);
        const double drift = std::fabs(fit_line(qs, y[k]).b - b) * static_cast<double>(N - 1);
        if (drift > Te / 32)
            return r.fail("output " + std::to_string(k) + " does not run with the others: its own line drifts " +
                          num(drift * 1e12) + " ps against the common one over the window (limit Te/32 = " +
                          num(Te / 32 * 1e12) + " ps)");
    }

    // Folded patterns at their places.
    const double rbar = 0.5 * static_cast<double>(P - 1);
    std::vector<std::vector<double>> place(K, std::vector<double>(n)), pat(K, std::vector<double>(n));
    for (int k = 0; k < K; ++k) {
        double lo = std::numeric_limits<double>::infinity(), hi = -lo;
        for (int j = 0; j < n; ++j) {
            double sum = 0;
            for (long rr = 0; rr < P; ++rr) {
                const long q = rr * n + j;
                sum += y[k][q] - (a[k] + b * static_cast<double>(q));
            }
            pat[k][j] = sum / static_cast<double>(P);
            lo = std::min(lo, pat[k][j]);
            hi = std::max(hi, pat[k][j]);
            double pl = std::fmod(a[k] + b * (j + rbar * n) - rbar * Tr, Tr);
            if (pl < 0) pl += Tr;
            place[k][j] = pl;
        }
        set(r, "dj_out" + std::to_string(k) + "_ps", (hi - lo) * 1e12);
        // Sort the output's points by place for the interpolation.
        std::vector<int> idx(n);
        for (int j = 0; j < n; ++j) idx[j] = j;
        std::sort(idx.begin(), idx.end(), [&](int u, int v) { return place[k][u] < place[k][v]; });
        std::vector<double> ps(n), vs(n);
        for (int j = 0; j < n; ++j) {
            ps[j] = place[k][idx[j]];
            vs[j] = pat[k][idx[j]];
        }
        place[k] = ps;
        pat[k] = vs;
    }

    // Grid, common and spacing parts.
    std::vector<double> grid;
    for (int k = 0; k < K; ++k) grid.insert(grid.end(), place[k].begin(), place[k].end());
    std::sort(grid.begin(), grid.end());
    const std::size_t G = grid.size();
    std::vector<std::vector<double>> on(K, std::vector<double>(G));
    std::vector<double> common(G, 0.0);
    for (std::size_t g = 0; g < G; ++g) {
        for (int k = 0; k < K; ++k) {
            on[k][g] = interp_periodic(place[k], pat[k], Tr, grid[g]);
            common[g] += on[k][g];
        }
        common[g] /= K;
    }
    auto pp = [](const std::vector<double>& v) {
        return *std::max_element(v.begin(), v.end()) - *std::min_element(v.begin(), v.end());
    };
    std::vector<std::vector<double>> spacing(K, std::vector<double>(G));
    double worst = 0;
    for (int k = 0; k < K; ++k) {
        for (std::size_t g = 0; g < G; ++g) spacing[k][g] = on[k][g] - common[g];
        const double sp = pp(spacing[k]);
        worst = std::max(worst, sp);
        set(r, "dj_spacing_out" + std::to_string(k) + "_ps", sp * 1e12);
    }
    set(r, "dj_common_ps", pp(common) * 1e12);
    set(r, "dj_spacing_ps", worst * 1e12);
    set(r, "periods_used", static_cast<double>(P));
    set(r, "positions", static_cast<double>(n));
    if (table) {
        table->tau = grid;
        table->common = common;
        table->out = on;
        table->spacing = spacing;
    }
    return r;
}

// Common phase of several signals of one frequency.
// Each signal's rising edges in the window (at least 3, regular) are fitted
// for their period; the common period T is the mean of these, and every
// signal's period must agree with it within 1e-3. A signal's phase is the
// circular mean over its edges of 360 (t - from)/T degrees, in [0, 360): a
// later edge gives a larger phase.
static bool common_phases(const std::vector<Signal>& sigs, double from, double to,
                          const EdgeOpts& o, double& T, std::vector<double>& phase,
                          std::string& err) {
    std::vector<std::vector<double>> edges;
    std::vector<double> periods;
    for (std::size_t k = 0; k < sigs.size(); ++k) {
        if (!check_window(sigs[k], from, to, err)) return false;
        edges.push_back(rising_edges(sigs[k], from, to, o));
        if (!check_train(edges.back(), kMinEdges, err)) {
            err = "signal " + std::to_string(k) + ": " + err;
            return false;
        }
        periods.push_back(fit_edges(edges.back()).b);
    }
    T = 0;
    for (double p : periods) T += p;
    T /= static_cast<double>(periods.size());
    for (std::size_t k = 0; k < periods.size(); ++k)
        if (std::fabs(periods[k] - T) > 1e-3 * T) {
            err = "signal " + std::to_string(k) + " runs at another frequency (period " +
                  num(periods[k] * 1e12) + " ps against a mean of " +
                  num(T * 1e12) + " ps)";
            return false;
        }
    phase.clear();
    for (const auto& e : edges) {
        double c = 0, sn = 0;
        for (double t : e) {
            const double a = 2 * kPi * (t - from) / T;
            c += std::cos(a);
            sn += std::sin(a);
        }
        phase.push_back(wrap360(std::atan2(sn, c) * 180.0 / kPi));
    }
    return true;
}

// spacing: eight phases 0..7, phase k meant to lag phase k-1 by 45 degrees.
//   spacing_k_deg = (phase(k+1 mod 8) - phase(k)) mod 360, in [0, 360):
//                   the mean delay from phase k's rising crossings to phase
//                   k+1's, modulo the period, in degrees (spacing_7_deg is
//                   7 -> 0);
//   err_deg = max_k |spacing_k_deg - 45|;
//   freq_ghz = 1/T of the common period.
Result measure_spacing(const std::vector<Signal>& phases, double from, double to,
                       const EdgeOpts& o) {
    Result r = blank("spacing", false);
    if (phases.size() != 8) return r.fail("spacing needs 8 signals");
    double T;
    std::vector<double> ph;
    std::string err;
    if (!common_phases(phases, from, to, o, T, ph, err)) return r.fail(err);
    double worst = 0;
    for (int k = 0; k < 8; ++k) {
        const double sp = wrap360(ph[(k + 1) % 8] - ph[k]);
        set(r, "spacing_" + std::to_string(k) + "_deg", sp);
        worst = std::max(worst, std::fabs(sp - 45.0));
    }
    set(r, "err_deg", worst);
    set(r, "freq_ghz", 1.0 / T / 1e9);
    return r;
}

// mode: four cores 0..3.
//   lag_k_deg (k = 0..2) = phase(k+1) - phase(k), wrapped into (-180, 180]:
//                          how far core k+1 lags core k;
//   lag_3_deg = phase(0) - (phase(3) + 180), wrapped: core 0 behind core 3
//               inverted (the ring closes with a crossover);
//   freq_ghz  = 1/T of the common period;
//   wanted_mode = 1 when every |lag_k_deg - 45| <= 15 and freq_ghz < fmax_ghz
//                 (the lower, lagging 45-degree mode), else 0.
Result measure_mode(const std::vector<Signal>& cores, double from, double to,
                    double fmax_ghz, const EdgeOpts& o) {
    Result r = blank("mode", false);
    if (cores.size() != 4) return r.fail("mode needs 4 signals");
    if (!(fmax_ghz > 0)) return r.fail("mode needs --fmax_ghz");
    double T;
    std::vector<double> ph;
    std::string err;
    if (!common_phases(cores, from, to, o, T, ph, err)) return r.fail(err);
    bool wanted = true;
    for (int k = 0; k < 4; ++k) {
        const double lag = (k < 3) ? wrap180(ph[k + 1] - ph[k]) : wrap180(ph[0] - (ph[3] + 180.0));
        set(r, "lag_" + std::to_string(k) + "_deg", lag);
        if (std::fabs(lag - 45.0) > 15.0) wanted = false;
    }
    const double f_ghz = 1.0 / T / 1e9;
    if (!(f_ghz < fmax_ghz)) wanted = false;
    set(r, "freq_ghz", f_ghz);
    set(r, "wanted_mode", wanted ? 1.0 : 0.0);
    return r;
}

}  // namespace kmeas
