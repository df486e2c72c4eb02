// unit_tests: checks of the building blocks of kabel_meas (file reader,
// interpolation, edge placement, hysteresis, fits, train check), each against
// an exact answer. The whole measures are tested through the program by
// run_cases on synthetic waveforms.
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "measure.h"
#include "wave.h"

using namespace kmeas;

static int passed = 0, failed = 0;

static void check(const std::string& name, bool ok, const std::string& detail = "") {
    if (ok) {
        ++passed;
        std::printf("ok   %s\n", name.c_str());
    } else {
        ++failed;
        std::printf("FAIL %s %s\n", name.c_str(), detail.c_str());
    }
}

static bool near(double a, double b, double tol) { return std::fabs(a - b) <= tol; }

static bool parse(const std::string& text, Layout l, Wave& w, std::string& err) {
    return parse_wave(text.c_str(), text.size(), l, w, err);
}

// Non-uniform sample times on [a, b]: steps vary by +-40% around h.
static std::vector<double> times(double a, double b, double h) {
    std::vector<double> t;
    double x = a;
    unsigned s = 12345;
    while (x < b) {
        t.push_back(x);
        s = s * 1103515245u + 12345u;
        double u = ((s >> 8) & 0xffff) / 65535.0 * 2 - 1;
        x += h * (1 + 0.4 * u);
    }
    t.push_back(b);
    return t;
}

int main() {
    // --- cubic interpolation is exact for cubics on non-uniform nodes
    {
        auto f = [](double x) { return 2 - 3 * x + 0.5 * x * x - 1.25 * x * x * x; };
        double t[4] = {0.0, 0.13, 0.5, 0.61}, y[4];
        for (int i = 0; i < 4; ++i) y[i] = f(t[i]);
        check("lagrange4 exact on a cubic", near(lagrange4(t, y, 0.37), f(0.37), 1e-12));

        Signal s;
        s.t = times(-1, 1, 0.01);
        for (double x : s.t) s.y.push_back(f(x));
        double worst = 0;
        for (double x = -0.999; x < 0.999; x += 0.0137) worst = std::max(worst, std::fabs(interp(s, x) - f(x)));
        check("interp exact on a sampled cubic", worst < 1e-12, "err " + std::to_string(worst));
    }

    // --- edge placement: the rising root of a cubic is found exactly
    {
        const double c = 0.3137;
        Signal s;
        s.t = times(0, 1, 0.01);
        for (double x : s.t) s.y.push_back(std::pow(x - c, 3) + 0.05 * (x - c));
        EdgeOpts o;
        o.hyst = 1e-4;
        auto e = rising_edges(s, 0, 1, o);
        check("one rising edge of a cubic", e.size() == 1);
        check("rising edge of a cubic at its root", e.size() == 1 && near(e[0], c, 1e-13),
              e.empty() ? "" : "at " + std::to_string(e[0]));
    }

    // --- hysteresis: chatter near zero gives one edge; sub-hysteresis noise none
    {
        Signal s;
        // Falls to -1, then creeps up through zero with a wiggle (three
        // upward zero crossings below +hyst), then rises to +1.
        const double tv[] = {0, 1, 2, 3, 4, 5, 6, 7, 8, 9};
        const double yv[] = {0.5, -1, -0.5, 2e-4, -2e-4, 3e-4, -1e-4, 5e-4, 1, 1};
        s.t.assign(tv, tv + 10);
        s.y.assign(yv, yv + 10);
        EdgeOpts o;
        o.hyst = 1e-3;
        auto e = rising_edges(s, 0, 9, o);
        check("chatter inside the hysteresis band gives one edge", e.size() == 1);
        check("that edge is the last upward crossing", e.size() == 1 && e[0] > 6 && e[0] < 7);

        Signal flat;
        flat.t = times(0, 1, 0.001);
        unsigned st = 7;
        for (std::size_t i = 0; i < flat.t.size(); ++i) {
            st = st * 1103515245u + 12345u;
            flat.y.push_back((((st >> 8) & 0xffff) / 65535.0 - 0.5) * 1e-5);
        }
        check("noise below the hysteresis gives no edge", rising_edges(flat, 0, 1, o).empty());
    }

    // --- line fits
    {
        std::vector<double> e;
        for (int k = 0; k < 50; ++k) e.push_back(1e-7 + k * 71.4285714e-12);
        Line l = fit_edges(e);
        check("fit_edges period", near(l.b, 71.4285714e-12, 1e-24));
        check("fit_edges intercept", near(l.a, 1e-7, 1e-21));
        std::string err;
        check("regular train passes", check_train(e, 3, err));
        std::vector<double> missed = e;
        missed.erase(missed.begin() + 20);
        check("train with a missed edge fails", !check_train(missed, 3, err));
        std::vector<double> two(e.begin(), e.begin() + 2);
        check("train of two edges fails", !check_train(two, 3, err));
    }

    // --- reader: layouts, headers, names
    {
        Wave w;
        std::string err;
        const std::string paired =
            " 0.0e+00  1.0e+00  0.0e+00  2.0e+00 \n"
            " 1.0e-12  1.5e+00  1.0e-12  2.5e+00 \n"
            " 2.0e-12  1.7e+00  2.0e-12  2.7e+00 \n"
            " 3.0e-12  1.9e+00  3.0e-12  2.9e+00 \n";
        check("paired layout without header parses", parse(paired, Layout::Auto, w, err), err);
        check("paired layout detected", w.paired && w.nvec() == 2 && !w.has_header);
        check("paired layout vector 2", w.vec[1][1] == 2.5);

        const std::string single_named =
            " time            v(a)            v(b)           \n"
            " 0.0e+00  1.0e+00  2.0e+00 \n"
            " 1.0e-12  1.5e+00  2.5e+00 \n"
            " 2.0e-12  1.7e+00  2.7e+00 \n"
            " 3.0e-12  1.9e+00  2.9e+00 \n";
        check("single layout with header parses", parse(single_named, Layout::Auto, w, err), err);
        check("single layout detected", !w.paired && w.nvec() == 2 && w.has_header);
        std::size_t k = 99;
        check("name resolves (case-insensitive)", resolve_vector(w, "V(B)", k, err) && k == 1);
        check("number resolves", resolve_vector(w, "1", k, err) && k == 0);
        check("missing name fails", !resolve_vector(w, "v(c)", k, err));
        check("vector 3 of 2 fails", !resolve_vector(w, "3", k, err));
        check("vector 0 fails", !resolve_vector(w, "0", k, err));

        const std::string paired_named =
            " time            v(a)            time            v(b)           \n"
            " 0.0e+00  1.0e+00  0.0e+00  2.0e+00 \n"
            " 1.0e-12  1.5e+00  1.0e-12  2.5e+00 \n"
            " 2.0e-12  1.7e+00  2.0e-12  2.7e+00 \n"
            " 3.0e-12  1.9e+00  3.0e-12  2.9e+00 \n";
        check("paired layout with header parses", parse(paired_named, Layout::Auto, w, err), err);
        check("paired names", w.paired && w.names.size() == 2 && w.names[1] == "v(b)");

        // Three vectors in the single layout where no column repeats time.
        const std::string single3 =
            " 0.0e+00  1.0e+00  5.0e+00  2.0e+00 \n"
            " 1.0e-12  1.5e+00  6.0e+00  2.5e+00 \n"
            " 2.0e-12  1.7e+00  7.0e+00  2.7e+00 \n"
            " 3.0e-12  1.9e+00  8.0e+00  2.9e+00 \n";
        check("single layout of 3 vectors detected", parse(single3, Layout::Auto, w, err) && !w.paired && w.nvec() == 3);
        check("forced paired layout on it fails (scale columns differ)", !parse(single3, Layout::Paired, w, err));

        std::string bad = single_named;
        bad.insert(bad.find(" 2.0e-12"), "Warning: timestep too small\n");
        check("unparsed line fails", !parse(bad, Layout::Auto, w, err));
        check("its message names line 4", err.find("line 4") != std::string::npos, err);

        std::string shortrow = single_named + " 4.0e-12  2.0e+00\n";
        check("a row with a missing field fails", !parse(shortrow, Layout::Auto, w, err));

        std::string glued = single_named + " 4.0e-12  2.0e+00  3.0e+00x\n";
        check("a field with trailing junk fails", !parse(glued, Layout::Auto, w, err));

        std::string nan = single_named + " 4.0e-12  nan  3.0e+00\n";
        check("NaN in the data fails", !parse(nan, Layout::Auto, w, err));

        std::string back = single_named + " 2.5e-12  2.0e+00  3.0e+00\n";
        check("time going back fails", !parse(back, Layout::Auto, w, err));

        check("empty file fails", !parse("", Layout::Auto, w, err));
        check("header only fails", !parse(" time v(a)\n", Layout::Auto, w, err));

        std::string plus = " 0 +1.5e+00\n 1 -2\n 2 +3\n 3 4\n";
        check("a leading '+' parses", parse(plus, Layout::Auto, w, err) && w.vec[0][0] == 1.5 && w.vec[0][2] == 3);

        std::string cr = " 0 1\r\n 1 2\r\n 2 3\r\n 3 4\r\n";
        check("CRLF line ends parse", parse(cr, Layout::Auto, w, err) && w.nvec() == 1 && w.vec[0][3] == 4);
    }

    // --- periodic linear interpolation: exact at the points, linear between,
    //     across the wrap from the last point to the first one a period later
    {
        const std::vector<double> x = {1.0, 4.0, 7.0}, y = {2.0, -1.0, 5.0};
        const double P = 10.0;
        check("interp_periodic at a point", near(interp_periodic(x, y, P, 4.0), -1.0, 1e-15));
        check("interp_periodic between points", near(interp_periodic(x, y, P, 5.5), 2.0, 1e-15));
        // 7 -> 11 runs 5 -> 2: at 9 (2 of 4 along) 3.5; at 0 (= 10) 2.75.
        check("interp_periodic after the last point", near(interp_periodic(x, y, P, 9.0), 3.5, 1e-15));
        check("interp_periodic before the first point", near(interp_periodic(x, y, P, 0.0), 2.75, 1e-15));
        check("interp_periodic wraps its argument", near(interp_periodic(x, y, P, -14.5), 2.0, 1e-15));
    }

    std::printf("unit_tests: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
