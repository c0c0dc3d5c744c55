// ASCII waveform tables as written by ngspice wrdata
#include "waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace bident {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::vector<std::string> split(const std::string& line)
{
    std::istringstream fields(line);
    std::vector<std::string> words;
    std::string word;
    while (fields >> word)
        words.push_back(word);
    return words;
}

bool parse_number(const std::string& word, double& value)
{
    const char* begin = word.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

}  // namespace

const std::vector<double>& Table::column(const std::string& name) const
{
    const std::string key = lower(name);
    for (std::size_t c = 0; c < names.size(); ++c)
        if (lower(names[c]) == key)
            return columns[c];
    throw std::runtime_error("no column '" + name + "'");
}

Table read_table(std::istream& in, const std::string& source)
{
    Table table;
    std::string line;
    std::size_t line_number = 0;

    // header
    while (table.names.empty() && std::getline(in, line)) {
        ++line_number;
        table.names = split(line);
    }
    if (table.names.size() < 2)
        throw std::runtime_error(source + ": no header with a time column and a signal");
    table.columns.resize(table.names.size());

    // rows
    while (std::getline(in, line)) {
        ++line_number;
        const std::vector<std::string> words = split(line);
        if (words.empty())
            continue;
        const std::string where = source + ":" + std::to_string(line_number) + ": ";
        if (words.size() != table.names.size())
            throw std::runtime_error(where + std::to_string(words.size()) + " fields, header has " +
                                     std::to_string(table.names.size()));
        for (std::size_t c = 0; c < words.size(); ++c) {
            double value = 0.0;
            if (!parse_number(words[c], value))
                throw std::runtime_error(where + "'" + words[c] + "' is not a number");
            table.columns[c].push_back(value);
        }
        const std::vector<double>& time = table.columns[0];
        if (time.size() > 1 && !(time.back() > time[time.size() - 2]))
            throw std::runtime_error(where + "time does not increase");
    }

    if (table.columns[0].size() < 2)
        throw std::runtime_error(source + ": fewer than two rows");
    return table;
}

Table read_table_file(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path + ": cannot open");
    return read_table(in, path);
}

}  // namespace bident
