// bident_ctrl through Verilator
#include <memory>
#include <stdexcept>

#include "control_logic.hpp"

#ifdef BIDENT_WITH_LOGIC

#include "Vbident_ctrl.h"
#include "verilated.h"

namespace bident {

namespace {

class VerilatedLogic : public ControlLogic {
public:
    VerilatedLogic() : context_(std::make_unique<VerilatedContext>())
    {
        context_->fatalOnError(false);
        top_ = std::make_unique<Vbident_ctrl>(context_.get());
        top_->ref_clk = 0;
        top_->fb_clk = 0;
        top_->rst_n = 1;
        top_->vi_lo = 0;
        top_->vi_hi = 0;
        top_->reg_wr = 0;
        top_->reg_addr = 0;
        top_->reg_wdata = 0;
        top_->eval();

        // Verilator starts every flop at 0, so the synchronised resets would
        // never see a falling edge. Clock them high first.
        for (int i = 0; i < 3; ++i) {
            top_->ref_clk = 1;
            top_->fb_clk = 1;
            top_->eval();
            top_->ref_clk = 0;
            top_->fb_clk = 0;
            top_->eval();
        }
    }

    ~VerilatedLogic() override { top_->final(); }

    // The flops reset on the falling edge of rst_n, so an assertion always
    // makes one, even from power-up.
    void reset(bool asserted) override
    {
        if (asserted) {
            top_->rst_n = 1;
            top_->eval();
        }
        top_->rst_n = asserted ? 0 : 1;
        top_->eval();
    }

    void ref_edge(bool rising, bool vi_lo, bool vi_hi) override
    {
        top_->vi_lo = vi_lo;
        top_->vi_hi = vi_hi;
        if (rising && pending_) {
            top_->reg_wr = 1;
            top_->reg_addr = address_;
            top_->reg_wdata = data_;
        }
        top_->eval();
        top_->ref_clk = rising ? 1 : 0;
        top_->eval();
        if (rising && pending_) {
            top_->reg_wr = 0;
            pending_ = false;
            top_->eval();
        }
    }

    void fb_edge() override
    {
        top_->fb_clk = 1;
        top_->eval();
        top_->fb_clk = 0;
        top_->eval();
    }

    void write(int address, int data) override
    {
        if (pending_)
            throw std::logic_error("a register write is already waiting for its edge");
        pending_ = true;
        address_ = static_cast<unsigned>(address) & 0x1f;
        data_ = static_cast<unsigned>(data) & 0xff;
    }

    int read(int address) override
    {
        const auto saved = top_->reg_addr;
        top_->reg_addr = static_cast<unsigned>(address) & 0x1f;
        top_->eval();
        const int value = top_->reg_rdata;
        top_->reg_addr = saved;
        top_->eval();
        return value;
    }

    LogicOutputs outputs() const override
    {
        LogicOutputs out;
        out.band = top_->band;
        out.trim = top_->trim;
        out.m = top_->m;
        out.hold = top_->hold;
        out.locked = top_->locked;
        out.cal_fail = top_->cal_fail;
        return out;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vbident_ctrl> top_;
    bool pending_ = false;
    unsigned address_ = 0;
    unsigned data_ = 0;
};

}  // namespace

std::unique_ptr<ControlLogic> make_verilated_logic()
{
    return std::make_unique<VerilatedLogic>();
}

bool verilated_logic_available()
{
    return true;
}

}  // namespace bident

#else

namespace bident {

std::unique_ptr<ControlLogic> make_verilated_logic()
{
    throw std::runtime_error("the model was built without rtl/bident_ctrl.sv");
}

bool verilated_logic_available()
{
    return false;
}

}  // namespace bident

#endif
