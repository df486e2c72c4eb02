// wave.cpp: strict, fast reader of ngspice `wrdata` text files (see wave.h).
//
// The whole file is read into one buffer and each field is converted in
// place with std::from_chars (correctly rounded, like strtod, and about five
// times faster with GCC 12), falling back to strtod for a field that
// from_chars refuses (a leading '+', for example); no iostream extraction is
// used.
#include "wave.h"

#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>

namespace kmeas {

namespace {

bool is_blank(char c) { return c == ' ' || c == '\t' || c == '\r'; }

// Split a line into whitespace-separated tokens.
std::vector<std::string> tokens(const char* b, const char* e) {
    std::vector<std::string> out;
    const char* p = b;
    while (p < e) {
        while (p < e && is_blank(*p)) ++p;
        const char* s = p;
        while (p < e && !is_blank(*p)) ++p;
        if (p > s) out.emplace_back(s, p);
    }
    return out;
}

// Parse every field of [b, e) as a number, appending to out. Returns the
// number of fields, or -1 if a field is not a complete number.
long parse_numbers(const char* b, const char* e, std::vector<double>& out) {
    long n = 0;
    const char* p = b;
    while (true) {
        while (p < e && is_blank(*p)) ++p;
        if (p >= e) break;
        double v = 0;
        const char* q = nullptr;
        auto res = std::from_chars(p, e, v);
        if (res.ec == std::errc()) {
            q = res.ptr;
        } else {
            char* qs = nullptr;
            v = std::strtod(p, &qs);
            q = qs;
        }
        if (q == p || q > e) return -1;
        if (q < e && !is_blank(*q)) return -1;  // e.g. "1.0abc"
        out.push_back(v);
        ++n;
        p = q;
    }
    return n;
}

std::string lower(std::string s) {
    for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

}  // namespace

bool parse_wave(const char* buf, std::size_t len, Layout layout, Wave& w,
                std::string& err) {
    w = Wave();
    std::vector<std::string> header;
    std::vector<double> data;   // row-major
    std::vector<long> line_of_row;
    long ncols = -1;
    long lineno = 0;
    bool first_content = true;

    const char* p = buf;
    const char* end = buf + len;
    while (p < end) {
        const char* nl = static_cast<const char*>(std::memchr(p, '\n', end - p));
        const char* le = nl ? nl : end;
        ++lineno;
        const char* q = p;
        while (q < le && is_blank(*q)) ++q;
        if (q < le) {
            std::size_t before = data.size();
            long n = parse_numbers(p, le, data);
            if (n < 0) {
                data.resize(before);
                if (first_content) {
                    header = tokens(p, le);
                    ncols = static_cast<long>(header.size());
                } else {
                    err = "line " + std::to_string(lineno) +
                          ": not a line of numbers (unparsed line)";
                    return false;
                }
            } else {
                if (ncols < 0) ncols = n;
                if (n != ncols) {
                    err = "line " + std::to_string(lineno) + ": " + std::to_string(n) +
                          " fields, expected " + std::to_string(ncols) +
                          " (unparsed line)";
                    return false;
                }
                for (std::size_t i = before; i < data.size(); ++i) {
                    if (!std::isfinite(data[i])) {
                        err = "line " + std::to_string(lineno) + ": value " +
                              std::to_string(i - before + 1) + " is not finite (NaN in the data)";
                        return false;
                    }
                }
                line_of_row.push_back(lineno);
            }
            first_content = false;
        }
        p = nl ? nl + 1 : end;
    }

    if (ncols < 2) {
        err = "no data columns";
        return false;
    }
    const std::size_t nc = static_cast<std::size_t>(ncols);
    const std::size_t nrows = data.size() / nc;
    if (nrows < 4) {
        err = "fewer than 4 data rows";
        return false;
    }
    auto at = [&](std::size_t r, std::size_t c) { return data[r * nc + c]; };

    // Decide the layout.
    bool paired;
    if (layout == Layout::Paired) {
        paired = true;
    } else if (layout == Layout::Single) {
        paired = false;
    } else if (!header.empty()) {
        paired = nc >= 4 && nc % 2 == 0;
        for (std::size_t c = 2; paired && c < nc; c += 2)
            if (lower(header[c]) != lower(header[0])) paired = false;
    } else {
        paired = nc >= 4 && nc % 2 == 0;
        for (std::size_t r = 0; paired && r < nrows; ++r)
            for (std::size_t c = 2; paired && c < nc; c += 2)
                if (at(r, c) != at(r, 0)) paired = false;
    }
    if (paired && nc % 2 != 0) {
        err = "paired layout needs an even number of columns, found " + std::to_string(nc);
        return false;
    }
    if (paired) {
        for (std::size_t r = 0; r < nrows; ++r)
            for (std::size_t c = 2; c < nc; c += 2)
                if (at(r, c) != at(r, 0)) {
                    err = "line " + std::to_string(line_of_row[r]) +
                          ": paired layout, scale column " + std::to_string(c + 1) +
                          " differs from the first";
                    return false;
                }
    }

    w.has_header = !header.empty();
    w.paired = paired;
    const std::size_t nvec = paired ? nc / 2 : nc - 1;
    w.time.resize(nrows);
    w.vec.assign(nvec, std::vector<double>(nrows));
    for (std::size_t r = 0; r < nrows; ++r) {
        w.time[r] = at(r, 0);
        for (std::size_t k = 0; k < nvec; ++k)
            w.vec[k][r] = at(r, paired ? 2 * k + 1 : k + 1);
    }
    if (w.has_header)
        for (std::size_t k = 0; k < nvec; ++k)
            w.names.push_back(header[paired ? 2 * k + 1 : k + 1]);

    for (std::size_t r = 1; r < nrows; ++r)
        if (!(w.time[r] > w.time[r - 1])) {
            err = "line " + std::to_string(line_of_row[r]) + ": time does not increase";
            return false;
        }
    return true;
}

bool read_wave(const std::string& path, Layout layout, Wave& w, std::string& err) {
    std::FILE* f = std::fopen(path.c_str(), "rb");
    if (!f) {
        err = "cannot open " + path;
        return false;
    }
    std::string buf;
    char chunk[1 << 16];
    std::size_t n;
    while ((n = std::fread(chunk, 1, sizeof chunk, f)) > 0) buf.append(chunk, n);
    bool bad = std::ferror(f) != 0;
    std::fclose(f);
    if (bad) {
        err = "read error on " + path;
        return false;
    }
    // std::string keeps a NUL after its last character, which bounds strtod.
    return parse_wave(buf.c_str(), buf.size(), layout, w, err);
}

bool resolve_vector(const Wave& w, const std::string& spec, std::size_t& index,
                    std::string& err) {
    if (spec.empty()) {
        err = "empty vector name";
        return false;
    }
    bool digits = true;
    for (char c : spec)
        if (!std::isdigit(static_cast<unsigned char>(c))) digits = false;
    if (digits) {
        unsigned long k = std::strtoul(spec.c_str(), nullptr, 10);
        if (k < 1 || k > w.nvec()) {
            err = "vector " + spec + " not in the file (it has " +
                  std::to_string(w.nvec()) + " vectors; missing column)";
            return false;
        }
        index = k - 1;
        return true;
    }
    if (!w.has_header) {
        err = "vector '" + spec + "' named but the file has no header line (missing column)";
        return false;
    }
    long found = -1;
    for (std::size_t k = 0; k < w.names.size(); ++k)
        if (lower(w.names[k]) == lower(spec)) {
            if (found >= 0) {
                err = "vector name '" + spec + "' is not unique in the header";
                return false;
            }
            found = static_cast<long>(k);
        }
    if (found < 0) {
        err = "vector '" + spec + "' not in the header (missing column)";
        return false;
    }
    index = static_cast<std::size_t>(found);
    return true;
}

}  // namespace kmeas
