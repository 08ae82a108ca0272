// Sequencer reset test

`timescale 1ns/1ps

module reset_tb;

    localparam real HALF_PERIOD = 10.0;
    localparam real HOST_DELAY = 1.0;
    localparam real SAMPLE_STEP = 0.5;
    localparam real SAMPLE_OFFSET = 0.25;
    localparam int OUTPUTS = 16;
    localparam int MIN_SAMPLES = 30000;

    logic       CLK = 1'b0;
    logic       CE;
    logic       WE;
    logic       MODE;
    logic       PD;
    logic       RSTB;
    logic       RET;
    logic [5:0] ADDR;
    logic [3:0] DIN;
    wire  [3:0] RA;
    wire  [1:0] CA;
    wire  [3:0] D;
    wire        WRITE;
    wire        IDLEPRE;
    wire        ACLK;
    wire        RST;
    wire        RETON;
    wire        RETCL;

    sequencer dut (
        .CLK(CLK),
        .CE(CE),
        .WE(WE),
        .MODE(MODE),
        .PD(PD),
        .RSTB(RSTB),
        .RET(RET),
        .ADDR(ADDR),
        .DIN(DIN),
        .RA(RA),
        .CA(CA),
        .D(D),
        .WRITE(WRITE),
        .IDLEPRE(IDLEPRE),
        .ACLK(ACLK),
        .RST(RST),
        .RETON(RETON),
        .RETCL(RETCL)
    );

    // Each output is checked from its own point after RSTB falls, and then to
    // the end of the test. RST, IDLEPRE, RETON and RETCL come from
    // asynchronously cleared registers, so they are checked at once. ACLK is
    // checked from the first CLK edge, because a reset while CLK is high
    // leaves the enable latch shut until CLK falls. RA, CA, D and WRITE clear
    // synchronously, so they are checked from the first rising edge.
    bit immediate_armed;
    bit gate_armed;
    bit registers_armed;

    int samples;
    int unknown_samples;
    bit seen_unknown [OUTPUTS];
    int seed = 7;

    always #(HALF_PERIOD) CLK = ~CLK;

    function automatic string output_name(input int index);
        if (index < 4) return $sformatf("RA[%0d]", index);
        if (index < 6) return $sformatf("CA[%0d]", index - 4);
        if (index < 10) return $sformatf("D[%0d]", index - 6);
        case (index)
            10: return "WRITE";
            11: return "IDLEPRE";
            12: return "ACLK";
            13: return "RST";
            14: return "RETON";
            default: return "RETCL";
        endcase
    endfunction

    function automatic bit armed(input int index);
        if (index < 11) return registers_armed;
        if (index == 12) return gate_armed;
        return immediate_armed;
    endfunction

    // sample the outputs
    task automatic sample();
        logic [OUTPUTS-1:0] values = {RETCL, RETON, RST, ACLK, IDLEPRE, WRITE, D, CA, RA};
        for (int index = 0; index < OUTPUTS; index++) begin
            if (!armed(index)) continue;
            samples++;
            if (values[index] !== 1'b0 && values[index] !== 1'b1) begin
                unknown_samples++;
                if (!seen_unknown[index])
                    $display("unknown: %s is %b at %0.2f ns", output_name(index), values[index], $realtime);
                seen_unknown[index] = 1'b1;
            end
        end
    endtask

    initial begin
        #(SAMPLE_OFFSET);
        forever begin
            sample();
            #(SAMPLE_STEP);
        end
    end

    // drive the host
    task automatic next_edge();
        @(posedge CLK);
        #(HOST_DELAY);
    endtask

    function automatic logic unknown_bit();
        case ($unsigned($random(seed)) % 4)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    task automatic unknown_inputs();
        {CE, WE, MODE, PD, RET} = 'x;
        ADDR = 'x;
        DIN = 'x;
    endtask

    task automatic random_inputs();
        {CE, WE, MODE, PD, RET} = {unknown_bit(), unknown_bit(), unknown_bit(), unknown_bit(), unknown_bit()};
        for (int bit_index = 0; bit_index < 6; bit_index++) ADDR[bit_index] = unknown_bit();
        for (int bit_index = 0; bit_index < 4; bit_index++) DIN[bit_index] = unknown_bit();
    endtask

    task automatic idle(input logic mode);
        {CE, WE, MODE, PD, RET} = {1'b0, 1'b0, mode, 1'b0, 1'b0};
        ADDR = '0;
        DIN = '0;
    endtask

    task automatic access(input logic write, input logic [5:0] address, input logic [3:0] data);
        {CE, WE, PD} = {1'b1, write, 1'b0};
        ADDR = address;
        DIN = data;
        next_edge();
    endtask

    // Assert RSTB and arm the checks. The arming runs beside the caller,
    // which goes on driving the inputs.
    task automatic assert_reset();
        RSTB = 1'b0;
        fork
            begin
                #0.01;
                immediate_armed = 1'b1;
            end
            begin
                @(CLK);
                gate_armed = 1'b1;
            end
            begin
                @(posedge CLK);
                registers_armed = 1'b1;
            end
        join_none
    endtask

    // Hold reset with unknown and then random inputs, release it a short time
    // after an edge, and make the first accesses from the third edge on.
    task automatic hold_and_release(input logic mode);
        for (int cycle = 0; cycle < 2; cycle++) begin
            unknown_inputs();
            next_edge();
        end
        for (int cycle = 0; cycle < 4; cycle++) begin
            random_inputs();
            next_edge();
        end
        idle(mode);
        next_edge();
        RSTB = 1'b1;
        next_edge();
        next_edge();
        for (int word = 0; word < 4; word++)
            access(1'b1, 6'(word * 17), 4'(word + 5));
        for (int word = 0; word < 4; word++)
            access(1'b0, 6'(word * 17), 4'b0);
        idle(~mode);
        next_edge();
        PD = 1'b1;
        next_edge();
        next_edge();
        PD = 1'b0;
        next_edge();
        access(1'b0, 6'd17, 4'b0);
        idle(mode);
        next_edge();

        // Hold retention for two edges, leave it by RET, and read at the
        // third edge after the exit.
        PD = 1'b1;
        next_edge();
        RET = 1'b1;
        next_edge();
        next_edge();
        {RET, PD} = 2'b00;
        next_edge();
        next_edge();
        access(1'b0, 6'd34, 4'b0);
        idle(mode);
        next_edge();
    endtask

    initial begin
        RSTB = 1'bx;
        unknown_inputs();
        $display("reset_tb: RST, IDLEPRE, RETON and RETCL checked from RSTB low, ACLK from the next CLK edge, RA, CA, D and WRITE from the next rising edge");

        $display("reset_tb: unknown start, RSTB falls while CLK is high");
        repeat (2) @(posedge CLK);
        #3.0;
        assert_reset();
        hold_and_release(1'b1);

        $display("reset_tb: RSTB falls while CLK is low, after a read is set up");
        access(1'b0, 6'd34, 4'b0);
        #(HALF_PERIOD + 1.0);
        assert_reset();
        next_edge();
        hold_and_release(1'b0);

        $display("reset_tb: RSTB falls while ACLK is high during a write");
        access(1'b1, 6'd51, 4'b1010);
        #2.0;
        assert_reset();
        #0.5;
        unknown_inputs();
        next_edge();
        hold_and_release(1'b1);

        $display("reset_tb: RSTB falls in retention while CLK is high");
        PD = 1'b1;
        next_edge();
        RET = 1'b1;
        next_edge();
        #2.0;
        assert_reset();
        next_edge();
        hold_and_release(1'b0);

        $display("samples = %0d", samples);
        $display("unknown_samples = %0d", unknown_samples);
        $display("unknown_outputs = %0d", unknown_count());
        if (samples < MIN_SAMPLES) begin
            $display("error: %0d samples checked, fewer than the test's minimum of %0d", samples, MIN_SAMPLES);
            $fatal(1);
        end
        $finish;
    end

    function automatic int unknown_count();
        int count = 0;
        foreach (seen_unknown[index]) count += seen_unknown[index];
        return count;
    endfunction

endmodule
