// homram read access bench

`timescale 1ns/1ps

module read_tb;

    localparam int WORDS = 64;
    localparam real PERIOD_NS = 20.0;
    localparam real DRIVE_NS = 2.0;
    localparam real SAMPLE_NS = 0.5;

    logic       CLK;
    logic       CE = 1'b0;
    logic       WE = 1'b0;
    logic       MODE = 1'b1;
    logic       PD = 1'b0;
    logic       RSTB = 1'b0;
    logic       RET = 1'b0;
    logic [5:0] ADDR = '0;
    logic [3:0] DIN = '0;
    logic [3:0] DOUT;

    bit         measuring;
    bit         changed;
    realtime    edge_time;
    realtime    change_time;

    homram dut (
        .CLK(CLK),
        .CE(CE),
        .WE(WE),
        .MODE(MODE),
        .PD(PD),
        .RSTB(RSTB),
        .RET(RET),
        .ADDR(ADDR),
        .DIN(DIN),
        .DOUT(DOUT)
    );

    initial begin
        CLK = 1'b0;
        forever #(PERIOD_NS / 2.0) CLK = ~CLK;
    end

    // time the first DOUT[3] change of the measured read
    always @(DOUT[3]) begin
        if (measuring && !changed) begin
            changed = 1'b1;
            change_time = $realtime;
        end
    end

    function automatic logic [3:0] checkerboard(input int address);
        return ((address / 4 + address % 4) % 2 == 0) ? 4'b0101 : 4'b1010;
    endfunction

    // drive one cycle, 2 ns after an edge, for the edge after it
    task automatic cycle(input bit enable, input bit write, input int address);
        @(posedge CLK);
        #(DRIVE_NS);
        CE = enable;
        WE = write;
        ADDR = 6'(address);
        DIN = write ? checkerboard(address) : 4'b0000;
    endtask

    task automatic fail(input string message);
        $display("error: %s", message);
        $fatal(1);
    endtask

    initial begin
        $display("read: reset");
        repeat (2) @(posedge CLK);
        #(DRIVE_NS);
        RSTB = 1'b1;
        cycle(1'b0, 1'b0, 0);

        $display("read: write the checkerboard");
        for (int address = 0; address < WORDS; address++)
            cycle(1'b1, 1'b1, address);

        $display("read: read word 59, then word 63");
        cycle(1'b1, 1'b0, 59);
        cycle(1'b1, 1'b0, 63);
        #(PERIOD_NS - DRIVE_NS - SAMPLE_NS);
        if (!dut.dout_known || DOUT[3] !== 1'b1)
            fail($sformatf("the read of word 59 gave DOUT = %b, known %0d, not DOUT[3] = 1",
                           DOUT, dut.dout_known));

        @(posedge CLK);
        edge_time = $realtime;
        measuring = 1'b1;
        #(DRIVE_NS);
        CE = 1'b0;
        #(PERIOD_NS - DRIVE_NS - SAMPLE_NS);
        if (!changed)
            fail("DOUT[3] did not change after the read of word 63");
        if (!dut.dout_known || DOUT[3] !== 1'b0)
            fail($sformatf("the read of word 63 gave DOUT = %b, known %0d, not DOUT[3] = 0",
                           DOUT, dut.dout_known));

        $display("tacc_ns = %0.4f", change_time - edge_time);
        $display("dout_known = %0d", dut.dout_known);
        $finish;
    end

endmodule
