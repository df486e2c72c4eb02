// kabel_meas: measurements of kabel-octa on ngspice `wrdata` files.
static const char kUsage[] = R"(usage: kabel_meas SUBCOMMAND FILE [options]

FILE is an ngspice `wrdata` text file, in the paired layout (t v1 t v2 ...)
or with wr_singlescale (t v1 v2 ...), with or without the wr_vecnames header.
A signal is a differential pair P,N (the signal is P - N); P and N are
vector numbers (1 = first vector given to wrdata, which is column 1 of the
single-scale layout) or header names such as v(out0_p).
Times are in seconds, frequencies in Hz unless the option says otherwise.

subcommands (each prints lines "name = number"):
  edges   --sig P,N --from T --to T
          rising zero crossings of P - N in the window:
          edge_0 = t ... edge_<N-1> = t, then count = N
  freq    --sig P,N --from T --to T [--fref F --n 28]
          straight-line fit of the rising-edge times:
          freq_ghz, period_ps, freq_err_ppm (with --fref), count
  spur    --sig P,N --from T --to T --fref F [--n 28] [--locked]
          window: a whole number of reference periods; sidebands at
          f0 +- k fref, k = 1..4, relative to the carrier (f0 fitted, or
          n fref with --locked): spur_k<k>_lo_dbc, spur_k<k>_hi_dbc,
          spur_dbc, f0_ghz, carrier_v
  dj      --sig P,N --from T --to T --fref F --t0 T [--n 28] [--fold 1]
          periodic deterministic jitter: edge-time error against a line fit,
          folded over fold reference periods (fold*n positions, aligned to
          the reference edge at --t0), averaged over whole groups:
          dj_pp_ps, repeats, periods_used, positions
  djparts --sig P0,N0 ... --sig P7,N7 --from T --to T --fref F --t0 T [--n 28]
          [--table PATH]     (8 phases in order, output k k/8 period after 0)
          the dj of the eight phases split into the ring's common part and
          each output's spacing part: edge-time errors against one common
          line (one period, an offset per output), folded on their place
          after the reference edge (--t0), averaged over the whole
          reference periods (at least 2); the eight patterns put on the union
          of their places by periodic linear interpolation; their mean is
          the common part, each output less the mean its spacing part:
          dj_out<k>_ps (pp of output k's own points), dj_common_ps,
          dj_spacing_ps (largest of dj_spacing_out<k>_ps), periods_used,
          positions (points per output); --table writes the patterns on the
          grid as CSV: tau_ps, common_ps, out<k>_ps, spacing<k>_ps
  spacing --sig P0,N0 ... --sig P7,N7 --from T --to T   (8 phases, in order)
          spacing_<k>_deg (phase k -> k+1, 7 -> 0), err_deg, freq_ghz
  mode    --sig P0,N0 ... --sig P3,N3 --from T --to T --fmax_ghz F
          (4 cores, in order) lag_<k>_deg (core k+1 behind core k; lag_3 is
          core 0 behind core 3 inverted), freq_ghz, wanted_mode
  help    this text

common options:
  --hyst V             edge hysteresis in volts (default 0.001)
  --layout auto|paired|single   file layout (default auto)
Options take their value as the next argument or after '='.

exit status: 0 when the measure succeeded; 1 when it found nothing (flat
waveform, too few or irregular crossings, window outside the data, an
unparsed line, a missing column, NaN in the data); 2 on bad usage. On exit
1 or 2 every figure of the subcommand is printed as "name = nan" (DR-12).
)";

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "measure.h"
#include "wave.h"

using namespace kmeas;

namespace {

void print_figures(const Result& r) {
    for (const auto& f : r.figures) {
        if (std::isnan(f.second))
            std::printf("%s = nan\n", f.first.c_str());
        else
            std::printf("%s = %.12g\n", f.first.c_str(), f.second);
    }
}

// Print every figure as NaN and return the exit code.
int give_up(const std::string& sub, bool with_ppm, const std::string& why, int code) {
    Result r;
    for (const auto& n : figure_names(sub, with_ppm)) r.add(n, std::nan(""));
    print_figures(r);
    std::fprintf(stderr, "kabel_meas %s: %s\n", sub.c_str(), why.c_str());
    if (code == 2) std::fprintf(stderr, "(kabel_meas help lists the options)\n");
    return code;
}

bool to_number(const std::string& s, double& v) {
    if (s.empty()) return false;
    char* e = nullptr;
    v = std::strtod(s.c_str(), &e);
    return *e == '\0' && std::isfinite(v);
}

// The CSV of djparts --table: a header, then one row per grid point, in ps.
bool write_table(const std::string& path, const DjTable& t, std::string& err) {
    std::FILE* f = std::fopen(path.c_str(), "w");
    if (!f) {
        err = "cannot write";
        return false;
    }
    std::fprintf(f, "tau_ps,common_ps");
    for (std::size_t k = 0; k < t.out.size(); ++k) std::fprintf(f, ",out%zu_ps", k);
    for (std::size_t k = 0; k < t.spacing.size(); ++k) std::fprintf(f, ",spacing%zu_ps", k);
    std::fprintf(f, "\n");
    for (std::size_t g = 0; g < t.tau.size(); ++g) {
        std::fprintf(f, "%.9g,%.9g", t.tau[g] * 1e12, t.common[g] * 1e12);
        for (const auto& c : t.out) std::fprintf(f, ",%.9g", c[g] * 1e12);
        for (const auto& c : t.spacing) std::fprintf(f, ",%.9g", c[g] * 1e12);
        std::fprintf(f, "\n");
    }
    const bool bad = std::ferror(f) != 0;
    if (std::fclose(f) != 0 || bad) {
        err = "write error";
        return false;
    }
    return true;
}

struct Options {
    std::vector<std::string> sigs;
    std::map<std::string, std::string> val;   // option -> value
    std::set<std::string> flags;
};

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::fputs(kUsage, stderr);
        return 2;
    }
    const std::string sub = argv[1];
    if (sub == "help" || sub == "--help" || sub == "-h") {
        std::fputs(kUsage, stdout);
        return 0;
    }
    const std::set<std::string> subs = {"edges", "freq", "spur", "dj", "djparts", "spacing", "mode"};
    if (!subs.count(sub)) {
        std::fprintf(stderr, "kabel_meas: unknown subcommand '%s'\n\n%s", sub.c_str(), kUsage);
        return 2;
    }

    // Options each subcommand accepts (besides --sig, --hyst, --layout).
    const std::map<std::string, std::set<std::string>> allowed = {
        {"edges", {"from", "to"}},
        {"freq", {"from", "to", "fref", "n"}},
        {"spur", {"from", "to", "fref", "n"}},
        {"dj", {"from", "to", "fref", "n", "t0", "fold"}},
        {"djparts", {"from", "to", "fref", "n", "t0", "table"}},
        {"spacing", {"from", "to"}},
        {"mode", {"from", "to", "fmax_ghz"}},
    };
    const std::map<std::string, std::set<std::string>> required = {
        {"edges", {"from", "to"}},
        {"freq", {"from", "to"}},
        {"spur", {"from", "to", "fref"}},
        {"dj", {"from", "to", "fref", "t0"}},
        {"djparts", {"from", "to", "fref", "t0"}},
        {"spacing", {"from", "to"}},
        {"mode", {"from", "to", "fmax_ghz"}},
    };
    const std::map<std::string, std::size_t> nsig = {
        {"edges", 1}, {"freq", 1}, {"spur", 1}, {"dj", 1}, {"djparts", 8}, {"spacing", 8}, {"mode", 4}};

    // freq prints freq_err_ppm only with --fref; find that out first so that
    // a usage failure prints the same figure names as a run would.
    bool with_ppm = false;
    for (int i = 2; i < argc; ++i)
        if (std::strncmp(argv[i], "--fref", 6) == 0) with_ppm = (sub == "freq");

    if (argc < 3 || std::strncmp(argv[2], "--", 2) == 0)
        return give_up(sub, with_ppm, "missing FILE", 2);
    const std::string path = argv[2];

    Options opt;
    for (int i = 3; i < argc; ++i) {
        std::string a = argv[i];
        if (a.compare(0, 2, "--") != 0) return give_up(sub, with_ppm, "unexpected argument '" + a + "'", 2);
        a = a.substr(2);
        std::string value;
        bool has_value = false;
        std::size_t eq = a.find('=');
        if (eq != std::string::npos) {
            value = a.substr(eq + 1);
            a = a.substr(0, eq);
            has_value = true;
        }
        if (a == "locked") {
            if (sub != "spur" || has_value) return give_up(sub, with_ppm, "--locked is a flag of spur", 2);
            opt.flags.insert(a);
            continue;
        }
        const bool known = a == "sig" || a == "hyst" || a == "layout" || allowed.at(sub).count(a);
        if (!known) return give_up(sub, with_ppm, "option --" + a + " is not one of " + sub + "'s", 2);
        if (!has_value) {
            if (i + 1 >= argc) return give_up(sub, with_ppm, "--" + a + " needs a value", 2);
            value = argv[++i];
        }
        if (a == "sig") {
            opt.sigs.push_back(value);
        } else {
            if (opt.val.count(a)) return give_up(sub, with_ppm, "--" + a + " given twice", 2);
            opt.val[a] = value;
        }
    }
    for (const auto& req : required.at(sub))
        if (!opt.val.count(req)) return give_up(sub, with_ppm, "--" + req + " is required", 2);
    if (opt.sigs.size() != nsig.at(sub))
        return give_up(sub, with_ppm,
                       sub + " needs " + std::to_string(nsig.at(sub)) + " --sig, got " +
                           std::to_string(opt.sigs.size()), 2);

    std::map<std::string, double> num;
    for (const auto& kv : opt.val) {
        if (kv.first == "layout" || kv.first == "table") continue;
        double v;
        if (!to_number(kv.second, v)) return give_up(sub, with_ppm, "--" + kv.first + ": not a number: " + kv.second, 2);
        num[kv.first] = v;
    }
    auto get = [&](const char* k, double def) { return num.count(k) ? num[k] : def; };
    const double n_d = get("n", 28);
    const double fold_d = get("fold", 1);
    if (n_d < 1 || n_d != std::floor(n_d) || n_d > 1e6)
        return give_up(sub, with_ppm, "--n must be a positive whole number", 2);
    if (fold_d < 1 || fold_d != std::floor(fold_d) || fold_d > 1e4)
        return give_up(sub, with_ppm, "--fold must be a positive whole number", 2);
    if (num.count("fref") && !(num["fref"] > 0)) return give_up(sub, with_ppm, "--fref must be positive", 2);
    EdgeOpts eo;
    eo.hyst = get("hyst", 1e-3);
    if (!(eo.hyst > 0)) return give_up(sub, with_ppm, "--hyst must be positive", 2);

    Layout layout = Layout::Auto;
    if (opt.val.count("layout")) {
        const std::string& l = opt.val["layout"];
        if (l == "paired") layout = Layout::Paired;
        else if (l == "single") layout = Layout::Single;
        else if (l != "auto") return give_up(sub, with_ppm, "--layout must be auto, paired or single", 2);
    }

    // Read the file and build the differential signals.
    Wave w;
    std::string err;
    if (!read_wave(path, layout, w, err)) return give_up(sub, with_ppm, path + ": " + err, 1);
    std::vector<Signal> sigs;
    for (const auto& spec : opt.sigs) {
        std::size_t comma = spec.find(',');
        if (comma == std::string::npos || spec.find(',', comma + 1) != std::string::npos)
            return give_up(sub, with_ppm, "--sig takes P,N: '" + spec + "'", 2);
        std::size_t ip, in;
        if (!resolve_vector(w, spec.substr(0, comma), ip, err) ||
            !resolve_vector(w, spec.substr(comma + 1), in, err))
            return give_up(sub, with_ppm, err, 1);
        Signal s;
        s.t = w.time;
        s.y.resize(w.time.size());
        for (std::size_t r = 0; r < s.y.size(); ++r) s.y[r] = w.vec[ip][r] - w.vec[in][r];
        sigs.push_back(std::move(s));
    }

    const double from = num["from"], to = num["to"];
    const int n = static_cast<int>(n_d);
    Result r;
    std::vector<double> edges;
    if (sub == "edges") {
        r = measure_edges(sigs[0], from, to, eo, edges);
        if (r.ok)
            for (std::size_t i = 0; i < edges.size(); ++i) std::printf("edge_%zu = %.15g\n", i, edges[i]);
    } else if (sub == "freq") {
        r = measure_freq(sigs[0], from, to, get("fref", 0), n, eo);
    } else if (sub == "spur") {
        r = measure_spur(sigs[0], from, to, get("fref", 0), n, opt.flags.count("locked") > 0, eo);
    } else if (sub == "dj") {
        r = measure_dj(sigs[0], from, to, get("fref", 0), n, get("t0", 0), static_cast<int>(fold_d), eo);
    } else if (sub == "djparts") {
        DjTable tab;
        const bool want = opt.val.count("table") > 0;
        r = measure_djparts(sigs, from, to, get("fref", 0), n, get("t0", 0), eo, want ? &tab : nullptr);
        if (r.ok && want && !write_table(opt.val["table"], tab, err))
            r.fail("--table " + opt.val["table"] + ": " + err);
        if (!r.ok && want) std::remove(opt.val["table"].c_str());  // no stale table beside nan figures
    } else if (sub == "spacing") {
        r = measure_spacing(sigs, from, to, eo);
    } else {
        r = measure_mode(sigs, from, to, get("fmax_ghz", 0), eo);
    }
    print_figures(r);
    if (!r.ok) {
        std::fprintf(stderr, "kabel_meas %s: %s\n", sub.c_str(), r.err.c_str());
        return 1;
    }
    return 0;
}
