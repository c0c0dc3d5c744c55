// Checks shared by the known-answer tests
#pragma once

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <stdexcept>
#include <string>

namespace checks {

inline int failures = 0;

inline void check(bool condition, const std::string& what)
{
    std::printf("%s %s\n", condition ? "ok  " : "FAIL", what.c_str());
    if (!condition)
        ++failures;
}

inline void check_near(double value, double expected, double tolerance, const std::string& what)
{
    const bool ok = std::abs(value - expected) <= tolerance;
    std::printf("%s %s = %.8g, expected %.8g +- %g\n", ok ? "ok  " : "FAIL", what.c_str(), value, expected,
                tolerance);
    if (!ok)
        ++failures;
}

inline void check_throws(const std::function<void()>& action, const std::string& what)
{
    try {
        action();
    } catch (const std::runtime_error& error) {
        std::printf("ok   %s: %s\n", what.c_str(), error.what());
        return;
    }
    std::printf("FAIL %s: no error\n", what.c_str());
    ++failures;
}

inline void write_file(const std::filesystem::path& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
    if (!out)
        throw std::runtime_error(path.string() + ": cannot write");
}

}  // namespace checks
