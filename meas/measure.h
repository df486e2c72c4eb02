// measure.h: the kabel-octa measurements on sampled waveforms.
//
// Every measure returns a Result: an ordered list of figures and ok. A measure
// that finds nothing sets ok = false, sets every figure to NaN and says why
// in err (DR-12); it never returns a 0 in place of a missing value.
#ifndef KABEL_MEAS_MEASURE_H
#define KABEL_MEAS_MEASURE_H

#include <cstddef>
#include <string>
#include <utility>
#include <vector>

namespace kmeas {

struct Result {
    std::vector<std::pair<std::string, double>> figures;
    bool ok = true;
    std::string err;

    void add(const std::string& name, double v) { figures.emplace_back(name, v); }
    // Mark the measure as failed: every figure becomes NaN.
    Result& fail(const std::string& why);
};

// A sampled signal: strictly increasing times t and values y (p - n).
struct Signal {
    std::vector<double> t;
    std::vector<double> y;
};

// Edge detection settings.
struct EdgeOpts {
    double hyst = 1e-3;  // volts; see rising_edges()
};

// ---- building blocks (exposed for the unit tests) ----

// Value at x of the cubic through the four points (t[i], y[i]), i = 0..3.
double lagrange4(const double* t, const double* y, double x);

// Value of the signal at time x by cubic interpolation through the four
// samples around x (linear if the signal has fewer than four samples).
// x must lie within [t.front(), t.back()].
double interp(const Signal& s, double x);

// Rising zero crossings of s.y within [from, to], each placed by the root of
// the cubic through the four samples around the sign change. Hysteresis: a
// crossing counts only if the signal was at or below -hyst since the last
// counted crossing, and it is committed when the signal then reaches +hyst
// (the last upward zero crossing before that point is taken).
std::vector<double> rising_edges(const Signal& s, double from, double to,
                                 const EdgeOpts& o);

// Least-squares line y = a + b x.
struct Line {
    double a = 0, b = 0;
};
Line fit_line(const std::vector<double>& x, const std::vector<double>& y);

// Least-squares line through edge times against their index k = 0..N-1:
// t_k = a + b k, so b is the mean period.
Line fit_edges(const std::vector<double>& edges);

// Checks that an edge train is usable for a period fit: at least min_count
// edges, and every interval within 25% of the median interval (a missed or
// extra edge breaks this). Returns false with a message.
bool check_train(const std::vector<double>& edges, std::size_t min_count,
                 std::string& err);

// Window checks shared by all measures: from < to, both inside the data.
bool check_window(const Signal& s, double from, double to, std::string& err);

// Periodic linear interpolation: the value at `at` of the piecewise-linear
// curve through the points (x[i], y[i]) repeated with period `period`.
// x must be sorted, non-empty, within [0, period); `at` is wrapped into
// [0, period) first. Between the last point and the first one the curve runs
// across the wrap (from x.back() to x.front() + period).
double interp_periodic(const std::vector<double>& x, const std::vector<double>& y,
                       double period, double at);

// ---- the measures (one per subcommand) ----

Result measure_edges(const Signal& s, double from, double to, const EdgeOpts& o,
                     std::vector<double>& edges);

// fref <= 0 means "not given" (no freq_err_ppm).
Result measure_freq(const Signal& s, double from, double to, double fref, int n,
                    const EdgeOpts& o);

Result measure_spur(const Signal& s, double from, double to, double fref, int n,
                    bool locked, const EdgeOpts& o);

Result measure_dj(const Signal& s, double from, double to, double fref, int n,
                  double t0, int fold, const EdgeOpts& o);

Result measure_spacing(const std::vector<Signal>& phases, double from, double to,
                       const EdgeOpts& o);

// The folded patterns of djparts, for its --table: one row per grid point.
struct DjTable {
    std::vector<double> tau;                   // time after the reference edge (s)
    std::vector<double> common;                // mean of the eight outputs (s)
    std::vector<std::vector<double>> out;      // out[k][row]: output k on the grid (s)
    std::vector<std::vector<double>> spacing;  // spacing[k][row] = out - common (s)
};

// table may be null.
Result measure_djparts(const std::vector<Signal>& phases, double from, double to,
                       double fref, int n, double t0, const EdgeOpts& o, DjTable* table);

Result measure_mode(const std::vector<Signal>& cores, double from, double to,
                    double fmax_ghz, const EdgeOpts& o);

// Figure names of each measure, for the NaN lines of a failure that happens
// before the measure runs (bad options, unreadable file).
std::vector<std::string> figure_names(const std::string& sub, bool with_ppm);

}  // namespace kmeas

#endif
