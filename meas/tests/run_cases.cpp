// run_cases: case tests of kabel_meas on synthetic waveforms.
//
// usage: run_cases --cases DIR --out DIR --meas PROGRAM [--keep] [--only NAME]
//
// For each DIR/*.case (a small text file of "key = value" lines, '#' starts a
// comment) this program
//   1. writes the case's waveform to OUT/NAME.txt in the ngspice `wrdata`
//      text format (non-uniform time steps, 9 significant digits, the layout
//      the case names), with any corruption the case asks for;
//   2. runs PROGRAM with the case's `args`, the file path inserted after the
//      subcommand, capturing stdout (stderr goes to OUT/NAME.err);
//   3. checks the printed figures against each `expect` line, and the exit
//      status (0 unless the case expects a failure).
// One line per case, then "run_cases: N passed, M failed"; exit status 1 if
// any case failed or could not be run. The waveform of a passing case is
// removed unless --keep; a failing case's files stay for inspection.
//
// Case keys
//   wave     sine | pm | am | pattern | phases | octa | flat
//   f0 fref n amp vcm phi_deg    carrier (Hz), reference (Hz), ratio (28),
//            differential peak amplitude (V), common mode (V), phase (deg);
//            f0 defaults to n*fref
//   dt dt_var tiny_every t_end seed
//            mean time step (s), its relative spread (steps are
//            dt*(1 + dt_var*u), u uniform in [-1, 1]), every tiny_every-th
//            step is dt/50 (like a breakpoint), end time (s), LCG seed
//   layout   single_names | single | paired | paired_names
//   pm:      beta k       y = amp sin(2 pi f0 t + beta sin(2 pi k fref t))
//   am:      m k          y = amp (1 + m cos(2 pi k fref t)) sin(2 pi f0 t)
//   pattern: t0 phase pattern_edge_ps | pattern_period_ps
//            rising edges at t0 + (e + phase) Te + pat(e), Te = 1/(n fref);
//            pat(e) = pattern_edge_ps[e mod L] (per edge), or
//            pattern_period_ps[floor(e/n) mod L] (per reference period)
//   phases:  count lag_deg err_deg flat_signals
//            signal s = amp sin(2 pi f0 t - theta_s),
//            theta_s = s lag_deg + err_deg[s] (degrees); signals listed in
//            flat_signals are 0
//   octa:    t0 phase common_sine_ps common_deg common_decay_ps common_tau0
//            spacing_out spacing_edge_ps miss_out miss_from miss_to
//            eight signals s = 0..7; signal s has its rising edge e at
//            t0 + (e + phase + s/8) Te + shift_s(e), Te = 1/(n fref), built
//            as in pattern. The nominal place of edge e after the reference
//            edge is p = ((e + phase + s/8) Te) mod (1/fref), and
//            shift_s(e) = c(p) + [s = spacing_out] spacing_edge_ps[j mod L],
//            j = e mod n (the edge's position in its reference period when
//            phase < 1/8), L the list's length; the common part is
//            c(p) = common_sine_ps cos(2 pi fref p - common_deg)
//                 + common_decay_ps (exp(-p/common_tau0) - its mean over
//                   the reference period, common_tau0 fref (1 - exp(-1/(common_tau0 fref))))
//            (each term only when given). Signal drift_out's edges move by
//            a further drift_ps_per_ns * (e + phase + s/8) Te (in ns): a
//            phase at another frequency. Signal miss_out is held at
//            -amp |sin| during [miss_from, miss_to]: no rising crossing there.
//   flat:    level noise nsig   y = level + noise*u, u uniform in [-1, 1]
//   corrupt  none | garbage_line | nan_value | truncate_mid_line, at the
//            first row with t >= corrupt_t
//   args     the kabel_meas command line without the program and the file
//   expect   NAME closed TOL   value within TOL of the closed form that this
//                              program computes from the case parameters
//            NAME VALUE TOL    value within TOL of a stated number
//   expect_nan   NAME ...      the exact list of figures, all printed as nan
//   expect_exit  CODE          the exit status (default 0; with expect_nan,
//                              any non-zero status unless given)
#include <sys/types.h>
#include <sys/wait.h>
#include <dirent.h>
#include <fcntl.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const double kPi = 3.14159265358979323846;

std::string trim(const std::string& s) {
    std::size_t a = s.find_first_not_of(" \t\r\n");
    if (a == std::string::npos) return "";
    std::size_t b = s.find_last_not_of(" \t\r\n");
    return s.substr(a, b - a + 1);
}

std::vector<std::string> split(const std::string& s) {
    std::istringstream in(s);
    std::vector<std::string> out;
    std::string w;
    while (in >> w) out.push_back(w);
    return out;
}

bool to_num(const std::string& s, double& v) {
    char* e = nullptr;
    v = std::strtod(s.c_str(), &e);
    return !s.empty() && *e == '\0';
}

struct Case {
    std::string name;
    std::vector<std::pair<std::string, std::string>> kv;

    bool has(const std::string& k) const {
        for (const auto& p : kv)
            if (p.first == k) return true;
        return false;
    }
    std::string str(const std::string& k, const std::string& def = "") const {
        std::string v = def;
        for (const auto& p : kv)
            if (p.first == k) v = p.second;
        return v;
    }
    double num(const std::string& k, double def) const {
        if (!has(k)) return def;
        double v;
        if (!to_num(str(k), v)) throw std::runtime_error("key " + k + ": not a number: " + str(k));
        return v;
    }
    std::vector<double> list(const std::string& k) const {
        std::vector<double> out;
        for (const auto& w : split(str(k))) {
            double v;
            if (!to_num(w, v)) throw std::runtime_error("key " + k + ": not a number: " + w);
            out.push_back(v);
        }
        return out;
    }
    std::vector<std::string> all(const std::string& k) const {
        std::vector<std::string> out;
        for (const auto& p : kv)
            if (p.first == k) out.push_back(p.second);
        return out;
    }
};

Case read_case(const std::string& path, const std::string& name) {
    Case c;
    c.name = name;
    std::FILE* f = std::fopen(path.c_str(), "r");
    if (!f) throw std::runtime_error("cannot open " + path);
    char buf[4096];
    int lineno = 0;
    while (std::fgets(buf, sizeof buf, f)) {
        ++lineno;
        std::string line = buf;
        std::size_t hash = line.find('#');
        if (hash != std::string::npos) line = line.substr(0, hash);
        line = trim(line);
        if (line.empty()) continue;
        std::size_t eq = line.find('=');
        if (eq == std::string::npos) {
            std::fclose(f);
            throw std::runtime_error(path + ":" + std::to_string(lineno) + ": no '='");
        }
        c.kv.emplace_back(trim(line.substr(0, eq)), trim(line.substr(eq + 1)));
    }
    std::fclose(f);
    return c;
}

// Small deterministic generator (numerical recipes LCG), u in [-1, 1].
struct Lcg {
    unsigned long long s;
    explicit Lcg(unsigned long long seed) : s(seed * 2654435761ull + 1) {}
    double next() {
        s = s * 6364136223846793005ull + 1442695040888963407ull;
        return static_cast<double>((s >> 11) & ((1ull << 53) - 1)) / static_cast<double>(1ull << 53) * 2 - 1;
    }
};

// ---------------------------------------------------------------------------
// Waveform model of a case

struct Model {
    std::string wave;
    double f0, fref, amp, vcm, phi;
    int n;
    double beta = 0, m = 0;
    int k = 1;
    double t0 = 0, phase = 0;
    std::vector<double> pat;
    bool per_period = false;
    int count = 1;
    double lag = 0;
    std::vector<double> err;
    std::vector<int> flat;
    double level = 0, noise = 0;
    double c_sine = 0, c_deg = 0, c_decay = 0, c_tau0 = 0;
    int sp_out = -1, miss_out = -1, drift_out = -1;
    double drift = 0;
    std::vector<double> sp_pat;
    double miss_from = 0, miss_to = 0;

    explicit Model(const Case& c) {
        wave = c.str("wave");
        fref = c.num("fref", 500e6);
        n = static_cast<int>(c.num("n", 28));
        f0 = c.num("f0", n * fref);
        amp = c.num("amp", 0.6);
        vcm = c.num("vcm", 0.9);
        phi = c.num("phi_deg", 0) * kPi / 180;
        if (wave == "sine") {
        } else if (wave == "pm") {
            beta = c.num("beta", 0);
            k = static_cast<int>(c.num("k", 1));
        } else if (wave == "am") {
            m = c.num("m", 0);
            k = static_cast<int>(c.num("k", 1));
        } else if (wave == "pattern") {
            t0 = c.num("t0", 0);
            phase = c.num("phase", 0);
            if (c.has("pattern_edge_ps")) {
                pat = c.list("pattern_edge_ps");
            } else {
                pat = c.list("pattern_period_ps");
                per_period = true;
            }
            if (pat.empty()) throw std::runtime_error("pattern needs pattern_edge_ps or pattern_period_ps");
            for (double& p : pat) p *= 1e-12;
        } else if (wave == "phases") {
            count = static_cast<int>(c.num("count", 8));
            lag = c.num("lag_deg", 45);
            err = c.list("err_deg");
            if (err.empty()) err.assign(count, 0.0);
            if (static_cast<int>(err.size()) != count) throw std::runtime_error("err_deg needs count values");
            for (double v : c.list("flat_signals")) flat.push_back(static_cast<int>(v));
        } else if (wave == "octa") {
            count = 8;
            t0 = c.num("t0", 0);
            phase = c.num("phase", 0);
            c_sine = c.num("common_sine_ps", 0) * 1e-12;
            c_deg = c.num("common_deg", 0);
            c_decay = c.num("common_decay_ps", 0) * 1e-12;
            c_tau0 = c.num("common_tau0", 0);
            if (c_decay != 0 && !(c_tau0 > 0)) throw std::runtime_error("common_decay_ps needs common_tau0 > 0");
            sp_out = static_cast<int>(c.num("spacing_out", -1));
            sp_pat = c.list("spacing_edge_ps");
            for (double& p : sp_pat) p *= 1e-12;
            if (sp_out >= 8 || (sp_out >= 0 && sp_pat.empty()))
                throw std::runtime_error("spacing_out needs an output 0..7 and spacing_edge_ps");
            drift_out = static_cast<int>(c.num("drift_out", -1));
            drift = c.num("drift_ps_per_ns", 0) * 1e-12 / 1e-9;
            miss_out = static_cast<int>(c.num("miss_out", -1));
            miss_from = c.num("miss_from", 0);
            miss_to = c.num("miss_to", 0);
        } else if (wave == "flat") {
            level = c.num("level", 0);
            noise = c.num("noise", 0);
            count = static_cast<int>(c.num("nsig", 1));
        } else {
            throw std::runtime_error("unknown wave '" + wave + "'");
        }
    }

    int signals() const { return (wave == "phases" || wave == "octa" || wave == "flat") ? count : 1; }

    // Phase angle of signal s in degrees (phases).
    double theta(int s) const { return s * lag + err[s]; }

    double pattern_at(long e) const {
        long L = static_cast<long>(pat.size());
        long idx = per_period ? static_cast<long>(std::floor(static_cast<double>(e) / n)) : e;
        long r = ((idx % L) + L) % L;
        return pat[r];
    }

    // octa: the shift of signal s's edge e (s).
    double octa_shift(int s, long e) const {
        const double Te = 1.0 / (n * fref), Tr = 1.0 / fref;
        double p = std::fmod((static_cast<double>(e) + phase + s / 8.0) * Te, Tr);
        if (p < 0) p += Tr;
        double d = 0;
        if (c_sine != 0) d += c_sine * std::cos(2 * kPi * fref * p - c_deg * kPi / 180);
        if (c_decay != 0)
            d += c_decay * (std::exp(-p / c_tau0) - c_tau0 * fref * (1 - std::exp(-1 / (c_tau0 * fref))));
        if (s == drift_out) d += drift * (static_cast<double>(e) + phase + s / 8.0) * Te;
        if (s == sp_out) {
            const long L = static_cast<long>(sp_pat.size());
            const long j = ((e % n) + n) % n;
            d += sp_pat[j % L];
        }
        return d;
    }

    // Differential value of signal s at time t; lcg feeds the noise.
    double value(int s, double t, Lcg& lcg) const {
        if (wave == "sine") return amp * std::sin(2 * kPi * f0 * t + phi);
        if (wave == "pm")
            return amp * std::sin(2 * kPi * f0 * t + beta * std::sin(2 * kPi * k * fref * t));
        if (wave == "am")
            return amp * (1 + m * std::cos(2 * kPi * k * fref * t)) * std::sin(2 * kPi * f0 * t);
        if (wave == "pattern") {
            const double Te = 1.0 / (n * fref);
            const double tau = t - t0 - phase * Te;
            const double x = tau / Te;
            const long e = static_cast<long>(std::floor(x));
            const double u = x - static_cast<double>(e);
            double sm = 0;  // raised-cosine step from u = 0.25 to 0.75
            if (u >= 0.75) sm = 1;
            else if (u > 0.25) sm = 0.5 - 0.5 * std::cos(kPi * (u - 0.25) / 0.5);
            const double d = pattern_at(e) + (pattern_at(e + 1) - pattern_at(e)) * sm;
            return amp * std::sin(2 * kPi * (tau - d) / Te);
        }
        if (wave == "octa") {
            const double Te = 1.0 / (n * fref);
            const double tau = t - t0 - (phase + s / 8.0) * Te;
            const double x = tau / Te;
            const long e = static_cast<long>(std::floor(x));
            const double u = x - static_cast<double>(e);
            double sm = 0;  // raised-cosine step from u = 0.25 to 0.75, as pattern
            if (u >= 0.75) sm = 1;
            else if (u > 0.25) sm = 0.5 - 0.5 * std::cos(kPi * (u - 0.25) / 0.5);
            const double d = octa_shift(s, e) + (octa_shift(s, e + 1) - octa_shift(s, e)) * sm;
            const double y = amp * std::sin(2 * kPi * (tau - d) / Te);
            if (s == miss_out && t >= miss_from && t <= miss_to) return -std::fabs(y);
            return y;
        }
        if (wave == "phases") {
            if (std::find(flat.begin(), flat.end(), s) != flat.end()) return 0;
            return amp * std::sin(2 * kPi * f0 * t - theta(s) * kPi / 180);
        }
        return level + noise * lcg.next();  // flat
    }
};

std::string fmt(double v) {
    char b[32];
    std::snprintf(b, sizeof b, "% .8e", v);
    return b;
}

// Write the case's waveform file. Returns an error message or "".
std::string generate(const Case& c, const std::string& path) {
    Model md(c);
    const double dt = c.num("dt", 0.357e-12);
    const double dt_var = c.num("dt_var", 0.4);
    const long tiny_every = static_cast<long>(c.num("tiny_every", 997));
    const double t_end = c.num("t_end", 0);
    if (!(t_end > 0) || !(dt > 0)) return "t_end and dt must be positive";
    const std::string layout = c.str("layout", "single_names");
    if (layout != "single_names" && layout != "single" && layout != "paired" && layout != "paired_names")
        return "unknown layout " + layout;
    const bool paired = layout.compare(0, 6, "paired") == 0;
    const bool names = layout.find("names") != std::string::npos;
    const std::string corrupt = c.str("corrupt", "none");
    const double corrupt_t = c.num("corrupt_t", 0);
    if (corrupt != "none" && corrupt != "garbage_line" && corrupt != "nan_value" &&
        corrupt != "truncate_mid_line")
        return "unknown corrupt " + corrupt;
    bool corrupted = false;

    std::FILE* f = std::fopen(path.c_str(), "w");
    if (!f) return "cannot write " + path;
    const int ns = md.signals();
    if (names) {
        std::string h;
        char b[64];
        for (int s = 0; s < ns; ++s)
            for (int side = 0; side < 2; ++side) {
                if (s == 0 && side == 0) {
                    std::snprintf(b, sizeof b, " %-15s ", "time");
                    h += b;
                } else if (paired) {
                    std::snprintf(b, sizeof b, "%-15s ", "time");
                    h += b;
                }
                std::string nm = "v(sig" + std::to_string(s) + (side ? "_n)" : "_p)");
                std::snprintf(b, sizeof b, "%-15s ", nm.c_str());
                h += b;
            }
        std::fprintf(f, "%s\n", h.c_str());
    }
    Lcg step_rng(static_cast<unsigned long long>(c.num("seed", 1)));
    Lcg noise_rng(static_cast<unsigned long long>(c.num("seed", 1)) + 99);
    double t = 0, t_prev = -1;
    long row = 0;
    std::string line;
    while (true) {
        // The time as printed, so that each value belongs to the time in the file.
        const std::string ts = fmt(t);
        const double tp = std::strtod(ts.c_str(), nullptr);
        if (!(tp > t_prev)) {
            std::fclose(f);
            return "time steps below the printed resolution";
        }
        std::vector<std::string> fields;
        for (int s = 0; s < ns; ++s) {
            const double y = md.value(s, tp, noise_rng);
            // Paired layout: a scale column before every vector.
            if (s == 0 || paired) fields.push_back(ts);
            fields.push_back(fmt(md.vcm + 0.5 * y));
            if (paired) fields.push_back(ts);
            fields.push_back(fmt(md.vcm - 0.5 * y));
        }
        const bool hit = !corrupted && corrupt != "none" && tp >= corrupt_t;
        if (hit && corrupt == "nan_value") fields[1] = "nan";
        line.clear();
        for (const auto& fl : fields) line += fl + " ";   // like ngspice: "% .8e "
        if (hit) {
            corrupted = true;
            if (corrupt == "garbage_line") {
                std::fprintf(f, "Warning: singular matrix:  check node sig0_p\n");
            } else if (corrupt == "nan_value") {
            } else {  // truncate_mid_line
                std::fprintf(f, "%s", line.substr(0, line.size() / 2).c_str());
                break;
            }
        }
        std::fprintf(f, "%s\n", line.c_str());
        if (tp >= t_end) break;
        t_prev = tp;
        ++row;
        double h = dt * (1 + dt_var * step_rng.next());
        if (tiny_every > 0 && row % tiny_every == 0) h = dt / 50;
        t = std::min(tp + h, t_end);
    }
    bool bad = std::ferror(f) != 0;
    if (std::fclose(f) != 0 || bad) return "write error on " + path;
    if (corrupt != "none" && !corrupted) return "corrupt_t beyond the end of the file";
    return "";
}

// ---------------------------------------------------------------------------
// Closed forms

double wrap360(double d) {
    d = std::fmod(d, 360.0);
    if (d < 0) d += 360.0;
    return d;
}
double wrap180(double d) {
    d = wrap360(d);
    return d > 180 ? d - 360 : d;
}

std::string arg_value(const std::vector<std::string>& args, const std::string& opt) {
    for (std::size_t i = 0; i + 1 < args.size(); ++i)
        if (args[i] == opt) return args[i + 1];
    return "";
}

// The closed-form value of figure fig for case c run with args; returns
// false when this program knows no closed form for it.
bool closed_form(const Case& c, const std::vector<std::string>& args, const std::string& fig,
                 double& v) {
    const Model md(c);
    const std::string sub = args.empty() ? "" : args[0];
    double from = 0, to = 0;
    to_num(arg_value(args, "--from"), from);
    to_num(arg_value(args, "--to"), to);

    if (md.wave == "sine") {
        // Rising crossings at t_m = (m - phi/(2 pi)) / f0.
        const double off = md.phi / (2 * kPi);
        const double m_lo = std::ceil(from * md.f0 + off);
        const double m_hi = std::floor(to * md.f0 + off);
        if (fig == "freq_ghz") return v = md.f0 / 1e9, true;
        if (fig == "period_ps") return v = 1e12 / md.f0, true;
        if (fig == "freq_err_ppm") {
            double fref = 0, n = 28;
            to_num(arg_value(args, "--fref"), fref);
            if (!arg_value(args, "--n").empty()) to_num(arg_value(args, "--n"), n);
            if (!(fref > 0)) return false;
            v = std::fabs(md.f0 - n * fref) / (n * fref) * 1e6;
            return true;
        }
        if (fig == "count") return v = m_hi - m_lo + 1, true;
        if (fig == "edge_0") return v = (m_lo - off) / md.f0, true;
        return false;
    }
    if (md.wave == "pm" || md.wave == "am") {
        // PM: sidebands J1(beta)/J0(beta) of the carrier at f0 +- k fref
        // (about beta/2 for small beta); AM: m/2 at f0 +- k fref.
        const double rel = md.wave == "pm"
                               ? std::cyl_bessel_j(1.0, md.beta) / std::cyl_bessel_j(0.0, md.beta)
                               : md.m / 2;
        const std::string kk = "spur_k" + std::to_string(md.k) + "_";
        if (fig == kk + "lo_dbc" || fig == kk + "hi_dbc" || fig == "spur_dbc")
            return v = 20 * std::log10(rel), true;
        if (fig == "f0_ghz") return v = md.f0 / 1e9, true;
        if (fig == "carrier_v")
            return v = md.wave == "pm" ? md.amp * std::cyl_bessel_j(0.0, md.beta) : md.amp, true;
        return false;
    }
    if (md.wave == "pattern" && fig == "dj_pp_ps") {
        double fold = 1;
        if (!arg_value(args, "--fold").empty()) to_num(arg_value(args, "--fold"), fold);
        const long L = static_cast<long>(md.pat.size());
        const long F = static_cast<long>(fold);
        const double pp = (*std::max_element(md.pat.begin(), md.pat.end()) -
                           *std::min_element(md.pat.begin(), md.pat.end())) * 1e12;
        if (!md.per_period) {
            // Each of the F n positions holds one pattern value in every repeat.
            if ((F * md.n) % L == 0) return v = pp, true;
            return false;
        }
        // A per-period pattern moves all n edges of a period alike: a one-period
        // fold averages the same periods into every position (0); a fold over a
        // multiple of the pattern's length puts each value on its own positions.
        if (F == 1) return v = 0, true;
        if (F % L == 0) return v = pp, true;
        return false;
    }
    if (md.wave == "phases") {
        const int N = md.count;
        if (fig == "freq_ghz") return v = md.f0 / 1e9, true;
        if (sub == "spacing") {
            double worst = 0;
            for (int k = 0; k < N; ++k) {
                const double sp = wrap360(md.theta((k + 1) % N) - md.theta(k));
                worst = std::max(worst, std::fabs(sp - 45));
                if (fig == "spacing_" + std::to_string(k) + "_deg") return v = sp, true;
            }
            if (fig == "err_deg") return v = worst, true;
        }
        if (sub == "mode") {
            for (int k = 0; k < 4 && k < N; ++k) {
                const double lag = k < 3 ? wrap180(md.theta(k + 1) - md.theta(k))
                                         : wrap180(md.theta(0) - md.theta(3) - 180);
                if (fig == "lag_" + std::to_string(k) + "_deg") return v = lag, true;
            }
        }
        return false;
    }
    return false;
}

// ---------------------------------------------------------------------------
// Running the program

struct Run {
    int status = -1;        // exit code, or -1 if killed or not run
    std::string out;
    std::string why;        // when not run
};

Run run_program(const std::string& prog, const std::vector<std::string>& argv_s,
                const std::string& err_path) {
    Run r;
    int fd[2];
    if (pipe(fd) != 0) {
        r.why = "pipe failed";
        return r;
    }
    pid_t pid = fork();
    if (pid < 0) {
        r.why = "fork failed";
        return r;
    }
    if (pid == 0) {
        dup2(fd[1], 1);
        close(fd[0]);
        close(fd[1]);
        int ef = open(err_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (ef >= 0) dup2(ef, 2);
        std::vector<char*> av;
        av.push_back(const_cast<char*>(prog.c_str()));
        for (const auto& a : argv_s) av.push_back(const_cast<char*>(a.c_str()));
        av.push_back(nullptr);
        alarm(300);  // a hung measure is killed and the case fails
        execv(prog.c_str(), av.data());
        _exit(127);
    }
    close(fd[1]);
    char buf[4096];
    ssize_t n;
    while ((n = read(fd[0], buf, sizeof buf)) > 0) r.out.append(buf, static_cast<std::size_t>(n));
    close(fd[0]);
    int st = 0;
    waitpid(pid, &st, 0);
    if (WIFEXITED(st)) r.status = WEXITSTATUS(st);
    else r.why = "killed by signal " + std::to_string(WTERMSIG(st));
    return r;
}

std::string first_line(const std::string& path) {
    std::FILE* f = std::fopen(path.c_str(), "r");
    if (!f) return "";
    char buf[512] = {0};
    if (!std::fgets(buf, sizeof buf, f)) buf[0] = 0;
    std::fclose(f);
    return trim(buf);
}

// One case: returns true if it passed; msg gets the report line's body.
bool run_case(const std::string& case_path, const std::string& name, const std::string& out_dir,
              const std::string& prog, bool keep, std::string& msg) {
    Case c;
    try {
        c = read_case(case_path, name);
        Model check_model(c);  // parameters valid?
    } catch (const std::exception& e) {
        msg = std::string("case error: ") + e.what();
        return false;
    }
    const std::string wave_path = out_dir + "/" + name + ".txt";
    const std::string err_path = out_dir + "/" + name + ".err";
    std::string gerr;
    try {
        gerr = generate(c, wave_path);
    } catch (const std::exception& e) {
        gerr = e.what();
    }
    if (!gerr.empty()) {
        msg = "generator: " + gerr;
        return false;
    }
    std::vector<std::string> args = split(c.str("args"));
    if (args.empty()) {
        msg = "case error: no args";
        return false;
    }
    std::vector<std::string> argv_s = args;
    argv_s.insert(argv_s.begin() + 1, wave_path);
    Run r = run_program(prog, argv_s, err_path);
    if (!r.why.empty()) {
        msg = "did not run: " + r.why;
        return false;
    }

    // Parse "name = value" lines; any other line fails the case.
    std::map<std::string, double> figs;
    std::vector<std::string> order;
    {
        std::istringstream in(r.out);
        std::string line;
        while (std::getline(in, line)) {
            std::vector<std::string> w = split(line);
            double v;
            if (w.size() != 3 || w[1] != "=" || !to_num(w[2], v)) {
                msg = "unparsed output line: '" + line + "'";
                return false;
            }
            if (figs.count(w[0])) {
                msg = "figure printed twice: " + w[0];
                return false;
            }
            figs[w[0]] = v;
            order.push_back(w[0]);
        }
    }

    bool ok = true;
    std::ostringstream rep;
    const bool want_fail = c.has("expect_nan");
    if (!want_fail && c.all("expect").empty()) {
        msg = "case error: no expect and no expect_nan";
        return false;
    }
    int want_exit = 0;
    if (c.has("expect_exit")) want_exit = static_cast<int>(c.num("expect_exit", 0));
    if (want_fail) {
        std::vector<std::string> names = split(c.str("expect_nan"));
        bool exit_ok = c.has("expect_exit") ? r.status == want_exit : r.status != 0;
        rep << "exit " << r.status << (exit_ok ? "" : " (WRONG)");
        ok = ok && exit_ok;
        std::vector<std::string> sorted_names = names, sorted_order = order;
        std::sort(sorted_names.begin(), sorted_names.end());
        std::sort(sorted_order.begin(), sorted_order.end());
        if (sorted_names != sorted_order) {
            ok = false;
            rep << ", printed figures differ from the expected list";
        }
        int n_nan = 0;
        for (const auto& kv : figs) {
            if (std::isnan(kv.second)) ++n_nan;
            else {
                ok = false;
                rep << ", " << kv.first << " = " << kv.second << " (NOT nan)";
            }
        }
        rep << ", " << n_nan << " figures nan";
        rep << " [" << first_line(err_path) << "]";
    } else {
        bool exit_ok = r.status == want_exit;
        rep << "exit " << r.status << (exit_ok ? "" : " (WRONG: " + first_line(err_path) + ")");
        ok = ok && exit_ok;
    }
    for (const auto& e : c.all("expect")) {
        std::vector<std::string> w = split(e);
        if (w.size() != 3) {
            msg = "case error: expect needs NAME VALUE|closed TOL: " + e;
            return false;
        }
        double expected, tol;
        if (!to_num(w[2], tol)) {
            msg = "case error: bad tolerance: " + e;
            return false;
        }
        std::string src;
        if (w[1] == "closed") {
            if (!closed_form(c, args, w[0], expected)) {
                msg = "case error: no closed form for " + w[0];
                return false;
            }
            src = "closed form ";
        } else if (!to_num(w[1], expected)) {
            msg = "case error: bad value: " + e;
            return false;
        }
        char b[256];
        if (!figs.count(w[0])) {
            ok = false;
            std::snprintf(b, sizeof b, "; %s MISSING", w[0].c_str());
        } else {
            const double got = figs[w[0]];
            const bool pass = std::isfinite(got) && std::fabs(got - expected) <= tol;
            ok = ok && pass;
            std::snprintf(b, sizeof b, "; %s = %.12g (%s%.12g +- %g)%s", w[0].c_str(), got,
                          src.c_str(), expected, tol, pass ? "" : " MISS");
        }
        rep << b;
    }
    msg = rep.str();
    if (ok && !keep) std::remove(wave_path.c_str());
    return ok;
}

}  // namespace

int main(int argc, char** argv) {
    std::string cases_dir, out_dir, prog, only;
    bool keep = false;
    for (int i = 1; i < argc; ++i) {
        std::string a = argv[i];
        if (a == "--keep") keep = true;
        else if (i + 1 < argc && a == "--cases") cases_dir = argv[++i];
        else if (i + 1 < argc && a == "--out") out_dir = argv[++i];
        else if (i + 1 < argc && a == "--meas") prog = argv[++i];
        else if (i + 1 < argc && a == "--only") only = argv[++i];
        else {
            std::fprintf(stderr, "usage: run_cases --cases DIR --out DIR --meas PROGRAM [--keep] [--only NAME]\n");
            return 2;
        }
    }
    if (cases_dir.empty() || out_dir.empty() || prog.empty()) {
        std::fprintf(stderr, "usage: run_cases --cases DIR --out DIR --meas PROGRAM [--keep] [--only NAME]\n");
        return 2;
    }
    if (std::system(("mkdir -p '" + out_dir + "'").c_str()) != 0) {
        std::fprintf(stderr, "run_cases: cannot make %s\n", out_dir.c_str());
        return 1;
    }
    std::vector<std::string> names;
    DIR* d = opendir(cases_dir.c_str());
    if (!d) {
        std::fprintf(stderr, "run_cases: cannot read %s\n", cases_dir.c_str());
        return 1;
    }
    while (dirent* e = readdir(d)) {
        std::string f = e->d_name;
        if (f.size() > 5 && f.compare(f.size() - 5, 5, ".case") == 0) names.push_back(f.substr(0, f.size() - 5));
    }
    closedir(d);
    std::sort(names.begin(), names.end());
    if (!only.empty()) names.erase(std::remove_if(names.begin(), names.end(),
                                                  [&](const std::string& n) { return n != only; }),
                                   names.end());
    if (names.empty()) {
        std::fprintf(stderr, "run_cases: no case found in %s\n", cases_dir.c_str());
        return 1;
    }
    int passed = 0, failed = 0;
    for (const auto& n : names) {
        std::string msg;
        const bool ok = run_case(cases_dir + "/" + n + ".case", n, out_dir, prog, keep, msg);
        std::printf("%s %s: %s\n", ok ? "PASS" : "FAIL", n.c_str(), msg.c_str());
        std::fflush(stdout);
        (ok ? passed : failed)++;
    }
    std::printf("run_cases: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
