// wave.h: reading ngspice `wrdata` text files for the kabel-octa measurements.
//
// `wrdata FILE v1 v2 ...` writes one row per time point. Two layouts exist:
//   paired (default):       t v1 t v2 t v3 ...     (a scale column per vector)
//   single (wr_singlescale): t v1 v2 v3 ...
// With `set wr_vecnames` the first line holds the column names, for example
// "time v(a) time v(b)" or "time v(a) v(b)".
//
// Vectors are addressed by their number k = 1, 2, ... in the order they were
// given to wrdata; that is the column number in the single layout (column 0
// is time) and the same vector in the paired layout (file column 2k-1).
// They may also be addressed by header name (case-insensitive).
//
// The reader is strict: every data line must hold exactly the same number of
// numeric fields, every value must be finite, time must increase strictly, and
// in the paired layout every scale column must equal the first. Any breach is
// an error (DR-12: a measure on such a file finds nothing).
#ifndef KABEL_MEAS_WAVE_H
#define KABEL_MEAS_WAVE_H

#include <cstddef>
#include <string>
#include <vector>

namespace kmeas {

enum class Layout { Auto, Paired, Single };

struct Wave {
    bool has_header = false;
    bool paired = false;
    std::vector<std::string> names;          // vector names (no scale), if header
    std::vector<double> time;                // the scale
    std::vector<std::vector<double>> vec;    // vec[k-1] is vector k
    std::size_t nvec() const { return vec.size(); }
};

// Parse a whole file image (buf must be NUL-terminated at buf[len]).
// Returns false with a message naming the line on any error.
bool parse_wave(const char* buf, std::size_t len, Layout layout, Wave& w,
                std::string& err);

// Read and parse a file.
bool read_wave(const std::string& path, Layout layout, Wave& w,
               std::string& err);

// Resolve a vector given as a number (1-based) or a header name.
bool resolve_vector(const Wave& w, const std::string& spec, std::size_t& index,
                    std::string& err);

}  // namespace kmeas

#endif
