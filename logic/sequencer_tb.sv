// Sequencer logic bench

`timescale 1ns/1ps

module sequencer_tb;

    localparam real HALF_PERIOD = 10.0;
    localparam real HOST_DELAY = 1.0;
    localparam real CHECK_DELAY = 0.5;
    localparam real DOUT_DELAY = 15.0;
    localparam int WORDS = 64;
    localparam int RANDOM_CYCLES = 3000;
    localparam int RANDOM_SEED = 41;
    localparam int MIN_CHECKS = 60000;
    localparam int REPORTED = 20;

    logic       CLK = 1'b0;
    logic       CE = 1'b0;
    logic       WE = 1'b0;
    logic       MODE = 1'b1;
    logic       PD = 1'b0;
    logic       RSTB;
    logic [5:0] ADDR = '0;
    logic [3:0] DIN = '0;
    wire  [3:0] DOUT;

    homram dut (
        .CLK(CLK),
        .CE(CE),
        .WE(WE),
        .MODE(MODE),
        .PD(PD),
        .RSTB(RSTB),
        .ADDR(ADDR),
        .DIN(DIN),
        .DOUT(DOUT)
    );

    // sequencer outputs
    wire [3:0] RA = dut.control.RA;
    wire [1:0] CA = dut.control.CA;
    wire [3:0] D = dut.control.D;
    wire       WRITE = dut.control.WRITE;
    wire       IDLEPRE = dut.control.IDLEPRE;
    wire       ACLK = dut.control.ACLK;
    wire       RST = dut.control.RST;

    // reference state
    logic [3:0] memory [WORDS];
    bit         defined [WORDS];
    logic [3:0] last_read;
    bit         last_read_valid;
    int         release_edges;
    logic [3:0] expected_ra;
    logic [1:0] expected_ca;
    logic [3:0] expected_d;
    logic       expected_write;
    logic       expected_mode;
    logic       expected_pd;

    // the access of the current cycle
    bit         access_enabled;
    bit         access_write;
    logic [5:0] access_address;
    bit         reset_in_cycle;

    int         aclk_rises;
    realtime    aclk_rise_time;
    int         checks;
    int         failures;
    int         reads_checked;
    int         seed = RANDOM_SEED;

    always #(HALF_PERIOD) CLK = ~CLK;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= REPORTED)
                $display("fail: %0.2f ns: %s", $realtime, message);
        end
    endtask

    function automatic bit on_clock_edge(input realtime moment);
        longint picoseconds = longint'(moment * 1000.0);
        return picoseconds % longint'(HALF_PERIOD * 1000.0) == 0;
    endfunction

    // ACLK may move only with CLK, rising with it and falling with it
    always @(ACLK) begin
        check(on_clock_edge($realtime), $sformatf("ACLK moved to %b between CLK edges", ACLK));
        if (ACLK === 1'b1) begin
            aclk_rises++;
            aclk_rise_time = $realtime;
            check(CLK === 1'b1, "ACLK rose while CLK is low");
        end else begin
            check(ACLK === 1'b0, $sformatf("ACLK is %b", ACLK));
            check(CLK === 1'b0, "ACLK fell while CLK is high");
        end
    end

    task automatic check_outputs(input string when);
        logic expected_idle = expected_mode & ~expected_pd;
        check(RA === expected_ra, $sformatf("%s: RA = %b, expected %b", when, RA, expected_ra));
        check(CA === expected_ca, $sformatf("%s: CA = %b, expected %b", when, CA, expected_ca));
        check(D === expected_d, $sformatf("%s: D = %b, expected %b", when, D, expected_d));
        check(WRITE === expected_write, $sformatf("%s: WRITE = %b, expected %b", when, WRITE, expected_write));
        check(IDLEPRE === expected_idle, $sformatf("%s: IDLEPRE = %b, expected %b", when, IDLEPRE, expected_idle));
        check(RST === (release_edges < 2), $sformatf("%s: RST = %b, expected %b", when, RST, release_edges < 2));
    endtask

    // Take each rising edge as the contract says, then check the sequencer
    // after the edge and after the fall, and DOUT late in the cycle.
    initial begin
        forever begin
            bit released;
            bit ce;
            bit we;
            bit mode;
            bit pd;
            bit rstb;
            logic [5:0] address;
            logic [3:0] data;
            realtime edge_time;

            @(posedge CLK);
            edge_time = $realtime;
            {ce, we, mode, pd, rstb} = {CE === 1'b1, WE === 1'b1, MODE === 1'b1, PD === 1'b1, RSTB === 1'b1};
            address = ADDR;
            data = DIN;
            released = release_edges >= 2;
            reset_in_cycle = 1'b0;

            access_enabled = ce && !pd && released;
            access_write = we;
            access_address = address;
            if (rstb && release_edges < 2)
                release_edges++;

            if (!released) begin
                {expected_ra, expected_ca, expected_d, expected_write} = '0;
                {expected_mode, expected_pd} = '0;
            end else begin
                {expected_mode, expected_pd} = {mode, pd};
                if (access_enabled)
                    {expected_ra, expected_ca, expected_d, expected_write} = {address, data, we};
            end
            if (access_enabled && we) begin
                memory[address] = data;
                defined[address] = 1'b1;
            end

            #(CHECK_DELAY);
            if (access_enabled) begin
                check(aclk_rises == 1 && aclk_rise_time == edge_time,
                      $sformatf("%0d ACLK rises at an enabled edge, the last at %0.3f ns", aclk_rises, aclk_rise_time));
                check(ACLK === 1'b1, "ACLK is not high after an enabled edge");
            end else begin
                check(aclk_rises == 0, $sformatf("%0d ACLK rises at an edge that is not enabled", aclk_rises));
                check(ACLK === 1'b0, "ACLK is high after an edge that is not enabled");
            end
            aclk_rises = 0;
            check_outputs("after the edge");

            @(negedge CLK);
            #(CHECK_DELAY);
            check(aclk_rises == 0, $sformatf("%0d ACLK rises between the edge and the fall", aclk_rises));
            check(ACLK === 1'b0, "ACLK is not low after CLK fell");
            check_outputs("after the fall");

            #(DOUT_DELAY - HALF_PERIOD - CHECK_DELAY);
            if (reset_in_cycle) begin
                last_read_valid = 1'b0;
            end else if (access_enabled && !access_write) begin
                if (defined[access_address]) begin
                    reads_checked++;
                    check(dut.dout_known === 1'b1 && DOUT === memory[access_address],
                          $sformatf("read of word %0d gave %b, known %0d, expected %b",
                                    access_address, DOUT, dut.dout_known, memory[access_address]));
                    last_read = memory[access_address];
                    last_read_valid = 1'b1;
                end else begin
                    last_read_valid = 1'b0;
                end
            end else if (last_read_valid) begin
                check(DOUT === last_read, $sformatf("DOUT = %b did not hold %b", DOUT, last_read));
            end
        end
    end

    // drive the host
    task automatic next_edge();
        @(posedge CLK);
        #(HOST_DELAY);
    endtask

    task automatic cycle(input logic enable, input logic write, input logic [5:0] address, input logic [3:0] data);
        CE = enable;
        WE = write;
        ADDR = address;
        DIN = data;
        next_edge();
    endtask

    task automatic write_word(input logic [5:0] address, input logic [3:0] data);
        cycle(1'b1, 1'b1, address, data);
    endtask

    task automatic read_word(input logic [5:0] address);
        cycle(1'b1, 1'b0, address, 4'($random(seed)));
    endtask

    task automatic idle(input int cycles);
        repeat (cycles) cycle(1'b0, 1'b0, 6'($random(seed)), 4'($random(seed)));
    endtask

    // A reset in a write's cycle leaves its word undefined, and one in a
    // read's cycle may or may not let the read land.
    task automatic assert_reset();
        RSTB = 1'b0;
        release_edges = 0;
        {expected_mode, expected_pd} = '0;
        reset_in_cycle = 1'b1;
        if (access_enabled && access_write)
            defined[access_address] = 1'b0;
        #0.01;
        check(RST === 1'b1, "RST did not rise at once with RSTB low");
        check(IDLEPRE === 1'b0, "IDLEPRE did not fall at once with RSTB low");
    endtask

    // Assert RSTB at an offset into the current cycle, hold it for some edges
    // and release it a short time after an edge.
    task automatic reset_pulse(input real offset, input int edges);
        #(offset - HOST_DELAY);
        assert_reset();
        next_edge();
        repeat (edges - 1) next_edge();
        RSTB = 1'b1;
    endtask

    function automatic logic [3:0] pattern(input int address, input bit inverse);
        logic [3:0] word = 4'((address * 7 + 3) ^ (address >> 2));
        return inverse ? ~word : word;
    endfunction

    function automatic logic [5:0] word_address(input int row, input int column);
        return 6'(row * 4 + column);
    endfunction

    task automatic read_all(input int first, input int last);
        for (int address = first; address <= last; address++)
            read_word(6'(address));
    endtask

    // directed cases
    task automatic first_access_after_release();
        $display("logic_bench: first access at the third edge after release");
        RSTB = 1'b0;
        idle(3);
        RSTB = 1'b1;
        CE = 1'b1;
        WE = 1'b1;
        ADDR = 6'd5;
        DIN = 4'b1010;
        repeat (3) next_edge();
        read_word(6'd5);
        idle(1);
    endtask

    task automatic fill_and_read();
        $display("logic_bench: all words written and read back, then inverted");
        for (int address = 0; address < WORDS; address++)
            write_word(6'(address), pattern(address, 1'b0));
        read_all(0, WORDS - 1);
        for (int address = WORDS - 1; address >= 0; address--)
            write_word(6'(address), pattern(address, 1'b1));
        read_all(0, WORDS - 1);
    endtask

    task automatic back_to_back_writes();
        logic [5:0] addresses [3] = '{6'd0, 6'd37, 6'd63};
        $display("logic_bench: back-to-back writes of opposite data to one word, read right after");
        foreach (addresses[index]) begin
            logic [5:0] address = addresses[index];
            write_word(address, 4'b0101);
            write_word(address, 4'b1010);
            read_word(address);
            write_word(address, 4'b0101);
            read_word(address);
            read_word(address);
        end
    endtask

    task automatic same_column_other_row();
        $display("logic_bench: write, then read of another row in the same column");
        for (int column = 0; column < 4; column++) begin
            write_word(word_address(column + 3, column), ~pattern(column, 1'b0));
            read_word(word_address(12 - column, column));
            read_word(word_address(column + 3, column));
        end
    endtask

    task automatic power_down_cases();
        logic [5:0] address = 6'd22;
        $display("logic_bench: PD entered and left with CE high and low");
        for (int mode = 1; mode >= 0; mode--) begin
            MODE = mode[0];
            write_word(address, 4'b0110);
            PD = 1'b1;
            write_word(address, 4'b1001);
            read_word(address);
            PD = 1'b0;
            read_word(address);
            write_word(address, 4'b1100);
            PD = 1'b1;
            idle(2);
            PD = 1'b0;
            idle(1);
            read_word(address);
            write_word(address, 4'b0011);
            read_word(address);
        end
        MODE = 1'b1;
    endtask

    task automatic mode_cases();
        $display("logic_bench: MODE both ways, with and without CE-low cycles");
        MODE = 1'b0;
        read_word(6'd1);
        MODE = 1'b1;
        read_word(6'd2);
        MODE = 1'b0;
        write_word(6'd3, 4'b1111);
        MODE = 1'b1;
        read_word(6'd3);
        MODE = 1'b0;
        idle(2);
        read_word(6'd4);
        write_word(6'd4, 4'b0000);
        idle(1);
        MODE = 1'b1;
        idle(2);
        read_word(6'd4);
        MODE = 1'b0;
        read_word(6'd3);
        idle(1);
        MODE = 1'b1;
    endtask

    task automatic reset_cases();
        $display("logic_bench: reset while CLK is high");
        idle(1);
        reset_pulse(3.0, 2);
        idle(2);
        read_all(0, 7);

        $display("logic_bench: reset while CLK is low");
        idle(1);
        reset_pulse(13.0, 2);
        idle(2);
        read_all(8, 15);

        $display("logic_bench: reset during a read");
        read_word(6'd40);
        reset_pulse(1.5, 2);
        idle(2);
        read_all(36, 44);

        $display("logic_bench: reset during a write, then reads of the other words");
        write_word(6'd50, ~pattern(50, 1'b1));
        reset_pulse(1.5, 3);
        idle(2);
        read_all(0, WORDS - 1);
    endtask

    // Keep reset offsets away from CLK edges and the check times.
    function automatic real reset_offset(input int choice);
        case (choice)
            0: return 1.5;
            1: return 3.0;
            2: return 7.0;
            3: return 12.0;
            4: return 13.0;
            default: return 17.5;
        endcase
    endfunction

    // seeded random traffic with occasional reset pulses
    task automatic random_traffic();
        $display("logic_bench: %0d random cycles, seed %0d", RANDOM_CYCLES, RANDOM_SEED);
        for (int count = 0; count < RANDOM_CYCLES; count++) begin
            if ($unsigned($random(seed)) % 20 == 0)
                MODE = ~MODE;
            if (PD)
                PD = $unsigned($random(seed)) % 5 != 0;
            else
                PD = $unsigned($random(seed)) % 40 == 0;
            if ($unsigned($random(seed)) % 200 == 0) begin
                CE = $unsigned($random(seed)) % 4 != 0;
                WE = $random(seed);
                ADDR = 6'($random(seed));
                DIN = 4'($random(seed));
                reset_pulse(reset_offset($unsigned($random(seed)) % 6), 1 + $unsigned($random(seed)) % 3);
            end else begin
                cycle($unsigned($random(seed)) % 4 != 0, $random(seed), 6'($random(seed)), 4'($random(seed)));
            end
            if (count % 500 == 499)
                $display("logic_bench: %0d random cycles, %0d checks, %0d failures", count + 1, checks, failures);
        end
        PD = 1'b0;
        idle(2);
    endtask

    initial begin
        #(HOST_DELAY);
        first_access_after_release();
        fill_and_read();
        back_to_back_writes();
        same_column_other_row();
        power_down_cases();
        mode_cases();
        reset_cases();
        random_traffic();

        $display("reads_checked = %0d", reads_checked);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        if (checks < MIN_CHECKS) begin
            $display("error: %0d checks ran, fewer than the bench's minimum of %0d", checks, MIN_CHECKS);
            $fatal(1);
        end
        $finish;
    end

endmodule
