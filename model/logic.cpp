// model/logic.cpp: the Verilated kc_logic and its bit map (logic.h).
#include "logic.h"

#include <atomic>
#include <cstdio>
#include <cstdlib>
#include <stdexcept>
#include <string>
#include <type_traits>

#include "Vkc_logic.h"
#include "Vkc_logic___024root.h"
#include "verilated.h"

namespace kc {

namespace {
// dout is 64-bit wide in the full top (61 bits) and 32-bit in the earlier top (23 bits)
using DoutT = std::remove_reference_t<decltype(std::declval<Vkc_logic>().dout)>;
constexpr bool kNewTop = sizeof(DoutT) == 8;

inline int bits(uint64_t v, int lo, int n) { return static_cast<int>((v >> lo) & ((1ull << n) - 1)); }

// the divider domain's word register, when the top has it (a public signal of kc_logic)
template <typename R, typename = void>
struct HasWword : std::false_type {};
template <typename R>
struct HasWword<R, std::void_t<decltype(std::declval<R&>().kc_logic__DOT__wword)>> : std::true_type {};
template <typename R>
long read_wword(const R& r) {
    if constexpr (HasWword<R>::value) return static_cast<long>(r.kc_logic__DOT__wword);
    else return -1;
}
// the segmented quantizer's output word (kc_segq's word_o), when the top has it
template <typename R, typename = void>
struct HasSqWord : std::false_type {};
template <typename R>
struct HasSqWord<R, std::void_t<decltype(std::declval<R&>().kc_logic__DOT__u_sq__DOT__word_o)>> : std::true_type {};
template <typename R>
long read_sqword(const R& r) {  // -1 before the quantizer's first valid output (m then takes wword's NINT)
    if constexpr (HasSqWord<R>::value)
        return r.kc_logic__DOT__u_sq__DOT__v_o ? static_cast<long>(r.kc_logic__DOT__u_sq__DOT__word_o) : -1;
    else return -1;
}
}  // namespace

namespace {
// the input trace's claim: only the first Logic of a process writes KC_DIN_TRACE (logic.h)
std::atomic<bool> g_trace_claimed{false};
}  // namespace

struct Logic::Impl {
    VerilatedContext ctx;
    Vkc_logic top{&ctx, "kc_logic"};
    std::FILE* trace = nullptr;
    uint64_t last_din = ~0ull;
    ~Impl() {
        if (trace) std::fclose(trace);
    }
};

// Verilator acts on an asynchronous reset's edge: rst_n starts at 1 (evaluated), then the run pulls it low
// and high again (set_rst_n), which loads the registers' reset values.
Logic::Logic() : impl_(std::make_unique<Impl>()) {
    const char* path = std::getenv("KC_DIN_TRACE");
    if (path && *path && !g_trace_claimed.exchange(true)) {
        impl_->trace = std::fopen(path, "w");
        if (!impl_->trace) throw std::runtime_error(std::string("KC_DIN_TRACE: cannot write ") + path);
    }
    eval();
}
Logic::~Logic() { impl_->top.final(); }

bool Logic::has_sequencer() { return kNewTop; }

void Logic::eval() {
    auto& top = impl_->top;
    uint64_t din = 0;
    if constexpr (kNewTop) {
        din |= uint64_t(divo_) << 0;
        din |= uint64_t(ref_) << 1;
        din |= uint64_t(rst_n_) << 2;
        din |= uint64_t(pll_en_) << 3;
        din |= uint64_t(cmp_q_) << 4;
        din |= uint64_t(cfg_clk_) << 5;
        din |= uint64_t(cfg_we_) << 6;
        din |= uint64_t(cfg_addr_ & 7) << 7;
        din |= uint64_t(cfg_data_ & 0xFFFF) << 10;
        din |= uint64_t((cfg_addr_ >> 3) & 1) << 26;
    } else {
        // earlier top: [0] clk [1] rst_n [2] cmp_q [6:3] band [11:7] trim [16:12] nint [32:17] frac [33] cancel_en
        int ctrl = regs_[2], ovr = regs_[3];
        din |= uint64_t(divo_) << 0;
        din |= uint64_t(rst_n_ && pll_en_) << 1;
        din |= uint64_t(cmp_q_) << 2;
        din |= uint64_t(ovr & 0xF) << 3;
        din |= uint64_t((ovr >> 4) & 0x1F) << 7;
        din |= uint64_t(regs_[1] & 0x1F) << 12;
        din |= uint64_t(regs_[0] & 0xFFFF) << 17;
        din |= uint64_t(ctrl & 1) << 33;
    }
    top.din = static_cast<std::remove_reference_t<decltype(top.din)>>(din);
    top.eval();
    uint64_t o = top.dout;
    if (impl_->trace && din != impl_->last_din) {
        impl_->last_din = din;
        if (std::fprintf(impl_->trace, "%.3f %llx %llx\n", t_now_ * 1e12, static_cast<unsigned long long>(din),
                         static_cast<unsigned long long>(o)) < 0)
            throw std::runtime_error("KC_DIN_TRACE: write failed");
    }
    out_.m = bits(o, 0, 5);
    out_.d = bits(o, 5, 6);
    out_.sgn = bits(o, 11, 1);
    out_.csel = bits(o, 12, 1);
    out_.cselb = bits(o, 13, 1);
    out_.band = bits(o, 14, 4);
    out_.trim = bits(o, 18, 5);
    if constexpr (kNewTop) {
        out_.eq = bits(o, 23, 1);
        out_.eqb = bits(o, 24, 1);
        out_.hold = bits(o, 25, 1);
        out_.holdb = bits(o, 26, 1);
        out_.os = bits(o, 27, 5);
        out_.oss = bits(o, 32, 1);
        out_.lock = bits(o, 33, 1);
        out_.cal_done = bits(o, 34, 1);
        out_.cal_fail = bits(o, 35, 1);
        out_.cfg_err = bits(o, 36, 1);
        out_.lol = bits(o, 37, 1);
        out_.state = bits(o, 38, 4);
        out_.rdata = bits(o, 42, 16);
        out_.w4 = bits(o, 58, 1);
        out_.ls = bits(o, 59, 1);
        out_.oe = bits(o, 60, 1);
    } else {
        int os = (regs_[3] >> 9) & 0x3F;  // os_ovr, signed 6-bit
        if (os & 0x20) os -= 64;
        out_.os = os < 0 ? -os : os;
        out_.oss = os > 0;
        out_.eq = false; out_.eqb = true; out_.hold = false; out_.holdb = true;
    }
}

void Logic::set_divo(bool v) { if (v != divo_) { divo_ = v; eval(); } }
void Logic::set_ref(bool v) { if (v != ref_) { ref_ = v; eval(); } }
void Logic::set_rst_n(bool v) { rst_n_ = v; eval(); }
void Logic::set_pll_en(bool v) { pll_en_ = v; eval(); }
void Logic::set_cmp_q(bool v) { if (v != cmp_q_) { cmp_q_ = v; eval(); } }

long Logic::word_reg() const {
    const long w = out_.w4 ? read_sqword(*impl_->top.rootp) : -1;
    return w >= 0 ? w : read_wword(*impl_->top.rootp);
}

void Logic::cfg_idle() {
    cfg_we_ = false;
    cfg_clk_ = true; eval();
    cfg_clk_ = false; eval();
}

int Logic::cfg_read(int addr) {
    if (!kNewTop) return -1;
    cfg_clk_ = false; eval();
    cfg_addr_ = addr & 15; cfg_we_ = false; eval();
    cfg_clk_ = true; eval();
    cfg_clk_ = false; eval();
    return out_.rdata;
}

void Logic::cfg_write(int addr, int data) {
    if (addr >= 0 && addr < 8) regs_[addr] = data & 0xFFFF;
    cfg_clk_ = false; eval();
    cfg_addr_ = addr & 15; cfg_data_ = data & 0xFFFF; cfg_we_ = true; eval();
    cfg_clk_ = true; eval();
    cfg_clk_ = false; eval();
    cfg_we_ = false; eval();
}

}  // namespace kc
