// Open loop of the dual-path loop equation
#pragma once

#include <complex>

namespace bident {

// L(s) = (KI Ip / N) (1 / s) (1 + wz / s) / (1 + s tauR), wz = gvi Ii / (CI Ip),
// with the pumps' average currents Ip theta / 2 pi and Ii theta / 2 pi
struct LoopTerms {
    double ki = 0.0;     // Hz/A
    double ip = 0.0;     // A
    double ii = 0.0;     // A
    double gvi = 0.0;    // A/V
    double ci = 0.0;     // F
    double tau_r = 0.0;  // s
    double n = 0.0;

    double wz() const { return gvi * ii / (ci * ip); }  // rad/s

    std::complex<double> open_loop(double frequency) const
    {
        constexpr double pi = 3.14159265358979323846;
        const std::complex<double> s(0.0, 2.0 * pi * frequency);
        return (ki * ip / n) / s * (1.0 + wz() / s) / (1.0 + s * tau_r);
    }
};

}  // namespace bident
