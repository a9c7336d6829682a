// ----------------------------------------------------------------------------
// logic.hpp   Verilated reif_ctrl behind a plain interface
// ----------------------------------------------------------------------------
#pragma once

#include <memory>

namespace reif {

struct Controls;

class Logic {
public:
    Logic();
    ~Logic();

    void set_reset(bool asserted);
    void set_comparators(bool hi, bool lo);
    void set_bus(int addr, int wdata, bool we);
    void set_reference(bool level);
    void set_divided(bool level);
    int  rdata(int addr);

    void outputs(Controls& controls, bool& lock, bool& cal_fail) const;

private:
    struct Model;
    std::unique_ptr<Model> model_;
};

}  // namespace reif
