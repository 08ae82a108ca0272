// homram real-number model

`timescale 1ns/1ps

module homram (
    input  logic       CLK,
    input  logic       CE,
    input  logic       WE,
    input  logic       MODE,
    input  logic       PD,
    input  logic       RSTB,
    input  logic [5:0] ADDR,
    input  logic [3:0] DIN,
    output logic [3:0] DOUT
);

    `include "homram_params.svh"

    localparam int WORDS = 64;

    // compute the read
    real t_open = T_SAE_NS - T_WORDLINE_NS;
    real split_mv = SLEW_BL_MV_NS * t_open * MUX_TRANSFER;
    real t_sense = t_open + T_RESOLVE_NS;
    real t_acc = T_CLOCK_NS + T_DECODE_NS + T_WORDLINE_NS + t_sense + T_OUTPUT_NS;

    // time the phases from ACLK
    real t_wlen = T_CLOCK_NS + T_DECODE_NS;
    real t_cell = t_wlen + T_WORDLINE_NS;
    real t_sae = t_wlen + T_SAE_NS;

    logic [3:0] RA;
    logic [1:0] CA;
    logic [3:0] D;
    logic       WRITE;
    logic       IDLEPRE;
    logic       ACLK;
    logic       RST;

    logic [3:0] memory [WORDS];
    bit         word_known [WORDS];
    // The benches read dout_known through the hierarchy.
    /* verilator lint_off UNUSEDSIGNAL */
    bit         dout_known;
    /* verilator lint_on UNUSEDSIGNAL */
    int         accesses;
    int         reset_count;
    int         busy;
    bit         idle_now;
    bit         idle_before;
    realtime    idle_change;

    sequencer control (
        .CLK(CLK),
        .CE(CE),
        .WE(WE),
        .MODE(MODE),
        .PD(PD),
        .RSTB(RSTB),
        .ADDR(ADDR),
        .DIN(DIN),
        .RA(RA),
        .CA(CA),
        .D(D),
        .WRITE(WRITE),
        .IDLEPRE(IDLEPRE),
        .ACLK(ACLK),
        .RST(RST)
    );

    // count RST rises
    always @(posedge RST) reset_count <= reset_count + 1;

    // Keep the IDLEPRE of the time step before each change. IDLEPRE moves in
    // the same time step as the ACLK rise that it concerns, so an access
    // looks it up after its first delay rather than at the edge.
    always @(IDLEPRE) begin
        if ($realtime != idle_change)
            idle_before = idle_now;
        idle_now = IDLEPRE === 1'b1;
        idle_change = $realtime;
    end

    // Start one access per ACLK rise. An access that starts while the chain
    // still runs the one before is marked overlapped and gives unknown data,
    // since the chain cannot be set again before its terminal count.
    always @(posedge ACLK) begin
        fork
            access($realtime, busy != 0);
        join_none
    end

    task automatic wait_until(input realtime start, input real offset);
        realtime remaining = start + offset - $realtime;
        if (remaining > 0.0)
            #(remaining);
    endtask

    task automatic forget(input logic [5:0] address);
        memory[address] = 4'bx;
        word_known[address] = 1'b0;
    endtask

    task automatic access(input realtime start, input bit overlapped);
        int resets = reset_count;
        bit held;
        bit known;
        logic [5:0] address;
        logic [3:0] value;
        logic write;

        busy = busy + 1;

        // Decode. RST clears the delay chain, so an access that it cuts
        // before WLEN opens nothing and changes no word.
        wait_until(start, t_wlen);
        held = (idle_change >= start) ? idle_before : idle_now;
        if (reset_count != resets) begin
            busy = busy - 1;
            return;
        end
        address = {RA, CA};
        write = WRITE;
        value = D;
        if (!overlapped)
            accesses = accesses + 1;

        // Write while the wordline is open. The wordline is taken as closed
        // at the sense tap, which the chain's terminal count follows by two
        // inverters.
        if (write) begin
            wait_until(start, t_cell);
            if (reset_count != resets || overlapped) begin
                forget(address);
            end else begin
                memory[address] = value;
                word_known[address] = !$isunknown(value);
                wait_until(start, t_sae);
                if (reset_count != resets)
                    forget(address);
            end
            busy = busy - 1;
            return;
        end

        // Sense. A read that RST cuts before SAE leaves DOUT as it was.
        wait_until(start, t_sae);
        busy = busy - 1;
        if (reset_count != resets)
            return;
        value = memory[address];
        known = word_known[address] && !overlapped && split_mv >= OFFSET_MV
            && (held || T_PRECHARGE_NS >= T_RESTORE_NS);

        // drive DOUT
        wait_until(start, t_acc);
        DOUT = known ? value : 4'bx;
        dout_known = known;
    endtask

endmodule
