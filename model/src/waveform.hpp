// ASCII waveform tables as written by ngspice wrdata
#pragma once

#include <istream>
#include <string>
#include <vector>

namespace bident {

struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    // Throws when the name is absent. Names compare without regard to case.
    const std::vector<double>& column(const std::string& name) const;
    const std::vector<double>& time() const { return columns.at(0); }
};

// The first line holds the column names, the first column is time and must
// increase strictly. Throws std::runtime_error on any fault in the file.
Table read_table(std::istream& in, const std::string& source);
Table read_table_file(const std::string& path);

}  // namespace bident
