// homram March C- bench

`timescale 1ns/1ps

module march_tb;

    localparam int WORDS = 64;
    localparam int REQUIRED = 2560;
    localparam real DRIVE_NS = 2.0;
    localparam real SAMPLE_NS = 0.5;
    localparam real FAST_PERIOD_NS = 20.0;
    localparam real ECONOMY_PERIOD_NS = 40.0;
    localparam int RETENTION_PERIODS = 6;

    // operations as {write, complement}
    localparam bit [1:0] R0 = 2'b00;
    localparam bit [1:0] R1 = 2'b01;
    localparam bit [1:0] W0 = 2'b10;
    localparam bit [1:0] W1 = 2'b11;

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

    real        period = FAST_PERIOD_NS;
    bit         running = 1'b1;
    bit         inverted = 1'b0;
    bit         pending_read = 1'b0;
    logic [3:0] pending_word = '0;
    int         pending_address = 0;
    int         operations = 0;
    int         failures = 0;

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
        forever #(period / 2.0) if (running || CLK) CLK = ~CLK;
    end

    function automatic logic [3:0] background(input int address);
        int row = address / 4;
        int select = address % 4;
        logic [3:0] word = ((row + select) % 2 == 0) ? 4'b0101 : 4'b1010;
        return inverted ? ~word : word;
    endfunction

    // check the read that the last edge performed
    task automatic check_read();
        if (!pending_read)
            return;
        if (!dut.dout_known || DOUT !== pending_word) begin
            failures = failures + 1;
            if (failures <= 10 && !dut.dout_known)
                $display("march: read of word %0d at %0.1f ns gave an unknown word, expected %b",
                         pending_address, $realtime, pending_word);
            else if (failures <= 10)
                $display("march: read of word %0d at %0.1f ns gave %b, expected %b",
                         pending_address, $realtime, DOUT, pending_word);
        end
    endtask

    // drive one cycle, 2 ns after an edge, for the edge after it
    task automatic cycle(input bit enable, input bit [1:0] operation, input int address);
        logic [3:0] word = operation[0] ? ~background(address) : background(address);
        @(posedge CLK);
        #(DRIVE_NS);
        CE = enable;
        WE = enable && operation[1];
        ADDR = 6'(address);
        DIN = operation[1] ? word : 4'b0000;
        #(period - DRIVE_NS - SAMPLE_NS);
        check_read();
        pending_read = enable && !operation[1];
        pending_word = word;
        pending_address = address;
    endtask

    // reset with RSTB low for two edges
    task automatic reset_macro(input bit mode);
        @(posedge CLK);
        #(DRIVE_NS);
        RSTB = 1'b0;
        CE = 1'b0;
        MODE = mode;
        pending_read = 1'b0;
        repeat (2) @(posedge CLK);
        #(DRIVE_NS);
        RSTB = 1'b1;
        cycle(1'b0, R0, 0);
    endtask

    // Check the retention outputs. Verilator has no unknown, so DOUT after
    // the exit is checked there by dout_known alone.
    task automatic check_retention(input bit retained, input string when);
        bit unknown = !dut.dout_known;
`ifndef VERILATOR
        unknown = unknown && DOUT === 4'bxxxx;
`endif
        if (retained && (dut.RETON !== 1'b1 || DOUT !== 4'b0000)) begin
            failures = failures + 1;
            $display("march: %s at %0.1f ns: RETON = %b, DOUT = %b, not RETON high and DOUT 0",
                     when, $realtime, dut.RETON, DOUT);
        end else if (!retained && (dut.RETON !== 1'b0 || !unknown)) begin
            failures = failures + 1;
            $display("march: %s at %0.1f ns: RETON = %b, DOUT = %b, known %0d, not RETON low and DOUT unknown",
                     when, $realtime, dut.RETON, DOUT, dut.dout_known);
        end
    endtask

    // Hold the array in retention between two elements, with CLK either
    // stopped low from before RET rises to after it falls, or running with
    // PD and RET high throughout.
    task automatic retention(input bit stop_clock);
        int start_failures = failures;
        $display("march: retention for %0d periods, CLK %s", RETENTION_PERIODS, stop_clock ? "stopped" : "running");

        // register PD at an edge
        @(posedge CLK);
        #(DRIVE_NS);
        CE = 1'b0;
        PD = 1'b1;
        #(period - DRIVE_NS - SAMPLE_NS);
        check_read();
        pending_read = 1'b0;
        @(posedge CLK);
        #(DRIVE_NS);

        // stop CLK after its high phase
        if (stop_clock) begin
            running = 1'b0;
            @(negedge CLK);
            #(period);
        end

        // enter and hold
        RET = 1'b1;
        #(SAMPLE_NS);
        check_retention(1'b1, "entry");
        repeat (RETENTION_PERIODS) begin
            #(period);
            check_retention(1'b1, "hold");
        end

        // leave a short time after an edge
        if (!stop_clock) begin
            @(posedge CLK);
            #(DRIVE_NS);
        end
        RET = 1'b0;
        PD = 1'b0;
        #(SAMPLE_NS);
        check_retention(1'b0, "exit");
        running = 1'b1;

        // Wait out the exit synchroniser. The next cycle starts its access at
        // the third rising edge after RETON fell, the first that may.
        @(posedge CLK);
        #(period - SAMPLE_NS);
        check_retention(1'b0, "first edge after the exit");
        $display("march: retention: %0d failures", failures - start_failures);
    endtask

    task automatic element(input int number, input string name, input bit descending,
                           input int steps, input bit [1:0] first, input bit [1:0] second);
        $display("march: element %0d %s", number, name);
        for (int index = 0; index < WORDS; index++) begin
            int address = descending ? WORDS - 1 - index : index;
            cycle(1'b1, first, address);
            if (steps == 2)
                cycle(1'b1, second, address);
        end
    endtask

    task automatic march(input string background_name, input bit complement, input bit mode, input bit stop_clock);
        int start_accesses;
        int start_failures = failures;
        string mode_name = mode ? "fast" : "economy";

        period = mode ? FAST_PERIOD_NS : ECONOMY_PERIOD_NS;
        inverted = complement;
        $display("march: %s background, %s mode, %0.0f ns clock", background_name, mode_name, period);
        reset_macro(mode);
        start_accesses = dut.accesses;

        element(1, "both(w0)", 1'b0, 1, W0, W0);
        element(2, "up(r0,w1)", 1'b0, 2, R0, W1);
        element(3, "up(r1,w0)", 1'b0, 2, R1, W0);
        retention(stop_clock);
        element(4, "down(r0,w1)", 1'b1, 2, R0, W1);
        element(5, "down(r1,w0)", 1'b1, 2, R1, W0);
        element(6, "both(r0)", 1'b0, 1, R0, R0);

        // finish the last read
        cycle(1'b0, R0, 0);
        operations = operations + dut.accesses - start_accesses;
        $display("march: %s %s: %0d operations, %0d failures", background_name, mode_name,
                 dut.accesses - start_accesses, failures - start_failures);
    endtask

    initial begin
        march("checkerboard", 1'b0, 1'b1, 1'b1);
        march("inverse checkerboard", 1'b1, 1'b1, 1'b0);
        march("checkerboard", 1'b0, 1'b0, 1'b0);
        march("inverse checkerboard", 1'b1, 1'b0, 1'b1);

        $display("march_operations = %0d", operations);
        $display("march_required = %0d", REQUIRED);
        $display("march_failures = %0d", failures);
        if (operations < REQUIRED) begin
            $display("error: only %0d of %0d March operations were performed", operations, REQUIRED);
            $fatal(1);
        end
        $finish;
    end

endmodule
