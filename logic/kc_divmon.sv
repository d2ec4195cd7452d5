// kc_divmon: divider-domain monitor (kiloclock-fracn logic): a Gray-coded count of divider edges
// and a sample of the reference's level at each divider edge, for the band search and the lock
// detector, which run in the reference domain.
//
// Clock: clk = divo; every flop on its FALLING edge (as the modulator), reset rst_n (the divider
// domain's synchronised reset).
//   gray : count of divo falling edges (one per divider cycle), 16-bit Gray code, a flop output, so
//          that exactly one bit changes per divider cycle and the reference domain can sample it
//          through a 2-flop synchroniser (kc_sync) and always read a count that is either the one
//          before or the one after the edge it races with.
//   ph_ok: ref's level sampled at divo's falling edge (first flop; may go metastable when ref's edge
//          is close to divo's fall, i.e. at the window's border, where either answer is right),
//          resolved by a second flop. divo is high for 4 VCO periods after its rising edge, so
//          ph_ok = 1 means ref was high at t_div + 4 Tvco, i.e. the divider's rising edge lies in
//          [t_ref - 4 Tvco, t_ref + Tref/2 - 4 Tvco): the lock detector's phase window
//          (about -1.0 .. +1.0 ns at 4.1 GHz with a 250 MHz, 50% duty reference).
//          With ls = 1 (CTRL's ls, the low-spur configuration, quasi-static: written only while the
//          loop is disabled) the loop settles with the divider's edge after the reference's by the
//          DAC's en pulse less the PFD's reset overlap (kc_pfd: 2 VCO periods with the MASH 1-1, 4 with
//          the segmented quantizer), and with the running sum on top the edge spans t_ref + (T - tr ..
//          3 T - tr) (MASH) or t_ref + (2 T - tr .. 6 T - tr) (quantizer), up to 1.83 ns at 3.2 GHz:
//          past the window above. So with ls = 1 ph_ok is ref's level sampled at divo's RISING edge
//          (flop ph_r, held until the fall, where the synchroniser takes it): the window is
//          [t_ref, t_ref + Tref/2), 0 .. 2 ns, which holds the quantizer's span with 0.37 ns (4.8 GHz) or
//          more below it and 0.17 ns (3.2 GHz) or more above it, and the MASH's with 0.16 and 1.06 ns.
//   sgray: count (mod 256) of divider cycles whose edge had |E| >= 1/8 (sig, kc_requant's big),
//          8-bit Gray code, a flop output, for the calibration's signal count: it moves by at most
//          one a divider cycle, so the reference domain samples it as it samples gray.
module kc_divmon (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ref_in,
    input  logic        ls,
    input  logic        sig,
    output logic [15:0] gray,
    output logic [7:0]  sgray,
    output logic        ph_ok
);
    logic [15:0] bin;
    logic [15:0] bin_nx;
    logic [1:0]  ph_s;
    logic [7:0]  sbin, sbin_nx;
    logic        ph_r;  // ref at divo's rising edge (the low-spur configuration's window)

    // bin + 1 through the parallel-prefix adder (kc_add): in the stock flow a '+' became a ripple of half
    // adders, and with the segmented quantizer's area (the larger die) this count missed the 1000 ps divo by
    // 43 ps at the slow corner (global route's estimate, bin[15] and gray[12..13])
    /* verilator lint_off UNUSEDSIGNAL */
    logic        inc_co;  // the carry out of bin + 1 (the count wraps modulo 2^16)
    /* verilator lint_on UNUSEDSIGNAL */
    kc_add #(.W(16)) u_inc (
        .a   (bin),
        .b   (16'd0),
        .cin (1'b1),
        .s   (bin_nx),
        .cout(inc_co)
    );
    assign sbin_nx = sbin + {7'd0, sig};

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bin  <= 16'd0;
            gray <= 16'd0;
            ph_s <= 2'b00;
            sbin  <= 8'd0;
            sgray <= 8'd0;
        end else begin
            bin  <= bin_nx;
            gray <= bin_nx ^ (bin_nx >> 1);
            ph_s <= {ph_s[0], ls ? ph_r : ref_in};
            sbin  <= sbin_nx;
            sgray <= sbin_nx ^ (sbin_nx >> 1);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) ph_r <= 1'b0;
        else        ph_r <= ref_in;
    end

    assign ph_ok = ph_s[1];
endmodule
