// The control logic as the loop model sees it
#pragma once

#include <memory>

namespace bident {

struct LogicOutputs {
    int band = 8;
    int trim = 3;
    int m = 7;
    bool hold = true;
    bool locked = false;
    bool cal_fail = false;
};

class ControlLogic {
public:
    virtual ~ControlLogic() = default;

    // rst_n low while asserted
    virtual void reset(bool asserted) = 0;

    // ref_clk edge with the comparators' outputs sampled on the last rising edge
    virtual void ref_edge(bool rising, bool vi_lo, bool vi_hi) = 0;

    // fb_clk rising edge (fb_clk is returned low straight after)
    virtual void fb_edge() = 0;

    // Held on the bus for the next rising ref edge, then dropped
    virtual void write(int address, int data) = 0;
    virtual int read(int address) = 0;

    virtual LogicOutputs outputs() const = 0;
};

// The Verilated bident_ctrl. Throws when the model was built without it.
std::unique_ptr<ControlLogic> make_verilated_logic();
bool verilated_logic_available();

}  // namespace bident
