#include <cstdint>

#include "Vpcl_model_top.h"
#include "verilated.h"

// One packed word of outputs per call keeps the ctypes traffic to a single return value.
// Bits from the bottom: band 5, fine word 14, lock, lol, cal_fail, window_done,
// window_count 10, window_long, seq_state 4, seq_gain 10, clk_en, fallback, holding. reg_rdata has a call
// of its own, since a read is rare.
//
// pcl_shim_steps runs up to ten evals in one call, since a ctypes call costs more than an eval.
// The register inputs hold for all of them, packed from the bottom as rst_n, reg_we, reg_addr 5,
// reg_wdata 16. Each step is six bits, the first step lowest, as ref_clk, div_clk, state 4 from
// the bottom; low holds the first five steps and high the next five, so every argument fits
// the C int that ctypes passes without argtypes.

struct Shim {
    VerilatedContext context;
    Vpcl_model_top top{&context};
};

static uint64_t pack(const Vpcl_model_top& top) {
    uint64_t word = 0;
    int at = 0;
    auto put = [&](uint64_t value, int width) {
        word |= (value & ((uint64_t{1} << width) - 1)) << at;
        at += width;
    };
    put(top.band, 5);
    put(top.fine_word, 14);
    put(top.lock, 1);
    put(top.lol, 1);
    put(top.cal_fail, 1);
    put(top.window_done, 1);
    put(top.window_count, 10);
    put(top.window_long, 1);
    put(top.seq_state, 4);
    put(top.seq_gain, 10);
    put(top.clk_en, 1);
    put(top.fallback, 1);
    put(top.holding, 1);
    return word;
}

extern "C" {

void* pcl_shim_create() { return new Shim; }

void pcl_shim_delete(void* handle) {
    auto* shim = static_cast<Shim*>(handle);
    shim->top.final();
    delete shim;
}

uint64_t pcl_shim_eval(void* handle, uint32_t ref_clk, uint32_t div_clk, uint32_t rst_n, uint32_t state,
                       uint32_t reg_addr, uint32_t reg_wdata, uint32_t reg_we) {
    auto& top = static_cast<Shim*>(handle)->top;
    top.ref_clk = ref_clk & 1;
    top.div_clk = div_clk & 1;
    top.rst_n = rst_n & 1;
    top.state = state & 15;
    top.reg_addr = reg_addr & 31;
    top.reg_wdata = reg_wdata & 0xffff;
    top.reg_we = reg_we & 1;
    top.eval();
    return pack(top);
}

uint64_t pcl_shim_steps(void* handle, uint32_t inputs, uint32_t count, uint32_t low, uint32_t high) {
    auto& top = static_cast<Shim*>(handle)->top;
    uint64_t steps = low | uint64_t{high} << 30;
    top.rst_n = inputs & 1;
    top.reg_we = (inputs >> 1) & 1;
    top.reg_addr = (inputs >> 2) & 31;
    top.reg_wdata = (inputs >> 7) & 0xffff;
    for (uint32_t index = 0; index < count && index < 10; ++index, steps >>= 6) {
        top.ref_clk = steps & 1;
        top.div_clk = (steps >> 1) & 1;
        top.state = (steps >> 2) & 15;
        top.eval();
    }
    return pack(top);
}

uint32_t pcl_shim_rdata(void* handle) { return static_cast<Shim*>(handle)->top.reg_rdata; }

}
