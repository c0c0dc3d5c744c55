// Kicked ngspice runs of a free-running ring for its ISF
#pragma once

#include <string>
#include <vector>

#include "isf.hpp"

namespace bident {

struct KickOptions {
    std::string deck;  // SPICE fragment without analysis, .control or .end
    std::vector<std::string> nodes;
    std::string observe;  // empty: each node's own edges
    double period = 0.0;  // guess, s
    double charge = 0.0;
    int kicks = 0;
    std::string workdir;
    std::string ngspice = "ngspice";
    std::string osdi;  // empty: no osdi line in .spiceinit
    int settle_cycles = 20;
    int steps_per_cycle = 200;
    int spacing_cycles = 6;
    double width = 1e-12;
    int jobs = 1;
};

struct KickRun {
    double period = 0.0;
    std::vector<NodeIsf> nodes;
};

// The kit's OSDI model under $PDK_ROOT, or empty when PDK_ROOT is not set
std::string default_osdi();

// Runs the reference, places the kicks on its edges, runs one kicked deck a
// node and reads every node through extract_isf
KickRun run_kicks(const KickOptions& options);

// Kick centres on the reference's rising edges of column v(node): kick k at
// phase (k + 0.5) / count of the cycle that starts k * spacing edges after
// the first edge past settle_time. The period is the mean edge spacing there.
struct KickPlacement {
    std::vector<double> centres;
    double period = 0.0;
};
KickPlacement place_kicks(const Table& reference, const std::string& node, int count, double settle_time,
                          int spacing);

// Runs ngspice -b run.sp in folder and throws on a failed run, judged by the
// exit status and the log
void run_ngspice(const std::string& folder, const std::string& ngspice);

std::vector<double> read_kick_times(const std::string& path);

}  // namespace bident
