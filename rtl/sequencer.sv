// homram sequencer

module sequencer (
    input  logic       CLK,
    input  logic       CE,
    input  logic       WE,
    input  logic       MODE,
    input  logic       PD,
    input  logic       RSTB,
    input  logic       RET,
    input  logic [5:0] ADDR,
    input  logic [3:0] DIN,
    output logic [3:0] RA,
    output logic [1:0] CA,
    output logic [3:0] D,
    output logic       WRITE,
    output logic       IDLEPRE,
    output logic       ACLK,
    output logic       RST,
    output logic       RETON,
    output logic       RETCL
);

    logic release_meta;
    // The release clears the mode registers at once but the input registers
    // only on an edge, on purpose.
    /* verilator lint_off SYNCASYNCNET */
    logic released;
    /* verilator lint_on SYNCASYNCNET */
    logic enable;
    logic enable_latched;
    logic mode_q;
    logic pd_q;
    logic exit_meta;
    logic awake;
    logic exit_clear;

    // synchronise the reset release
    always_ff @(posedge CLK or negedge RSTB) begin
        if (!RSTB) begin
            release_meta <= 1'b0;
            released     <= 1'b0;
        end else begin
            release_meta <= 1'b1;
            released     <= release_meta;
        end
    end

    // Retention acts only while PD is registered, so it never cuts an
    // access, and needs no clock: CLK may stop before RET rises.
    assign RETON = RET & pd_q;

    // Exit synchroniser, apart from the reset synchroniser, so that leaving
    // retention clears neither the PD nor the MODE register. RETON holds it
    // clear, and so does RSTB, which gives it a defined state from power-up.
    // After RETON falls it counts two rising CLK edges, so the third is the
    // first that can start an access, with the rails back in between.
    assign exit_clear = RETON | ~RSTB;

    always_ff @(posedge CLK or posedge exit_clear) begin
        if (exit_clear) begin
            exit_meta <= 1'b0;
            awake     <= 1'b0;
        end else begin
            exit_meta <= 1'b1;
            awake     <= exit_meta;
        end
    end

    // Wordline and select clamps: on with RETON at entry, off only once the
    // exit synchroniser has counted its edges.
    assign RETCL = RETON | ~awake;

    assign RST = ~(released & awake);

    assign enable = CE & ~PD & released & awake;

    // gate the access clock
    always_latch begin
        if (!CLK)
            enable_latched = enable;
    end

    assign ACLK = CLK & enable_latched;

    // register address, data and write
    // The clear is synchronous on purpose: a reset must never move the
    // address while a wordline may still be open.
    always_ff @(posedge CLK) begin
        if (!released) begin
            RA    <= '0;
            CA    <= '0;
            D     <= '0;
            WRITE <= 1'b0;
        end else if (enable) begin
            RA    <= ADDR[5:2];
            CA    <= ADDR[1:0];
            D     <= DIN;
            WRITE <= WE;
        end
    end

    // register mode and power-down
    always_ff @(posedge CLK or negedge released) begin
        if (!released) begin
            mode_q <= 1'b0;
            pd_q   <= 1'b0;
        end else begin
            mode_q <= MODE;
            pd_q   <= PD;
        end
    end

    assign IDLEPRE = mode_q & ~pd_q;

endmodule
