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
    localparam int RETENTION_SEED = 53;

    logic       CLK = 1'b0;
    logic       CE = 1'b0;
    logic       WE = 1'b0;
    logic       MODE = 1'b1;
    logic       PD = 1'b0;
    logic       RSTB;
    logic       RET = 1'b0;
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
        .RET(RET),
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
    wire       RETON = dut.control.RETON;
    wire       RETCL = dut.control.RETCL;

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
    int         exit_edges;
    bit         expected_reton;
    bit         dout_unknown;

    // the access of the current cycle
    bit         access_enabled;
    bit         access_write;
    logic [5:0] access_address;
    bit         reset_in_cycle;

    int         aclk_rises;
    int         aclk_total;
    realtime    aclk_rise_time;
    int         reton_changes;
    int         retention_entries;
    realtime    ret_change_time;
    realtime    rstb_fall_time;
    bit         clock_running = 1'b1;
    logic       stop_level = 1'b0;
    int         checks;
    int         failures;
    int         reads_checked;
    int         seed = RANDOM_SEED;
    int         retention_seed = RETENTION_SEED;

    // Stop CLK at stop_level while clock_running is clear, keeping the phase.
    always #(HALF_PERIOD) if (clock_running || CLK !== stop_level) CLK = ~CLK;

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
            aclk_total++;
            aclk_rise_time = $realtime;
            check(CLK === 1'b1, "ACLK rose while CLK is low");
        end else begin
            check(ACLK === 1'b0, $sformatf("ACLK is %b", ACLK));
            check(CLK === 1'b0, "ACLK fell while CLK is high");
        end
    end

    // RETON may move only with RET, at a rising CLK edge or with RSTB falling
    always @(RETON) begin
        reton_changes++;
        if (RETON === 1'b1)
            retention_entries++;
        check(RETON === 1'b0 || RETON === 1'b1, $sformatf("RETON is %b", RETON));
        check($realtime == ret_change_time || $realtime == rstb_fall_time
              || (CLK === 1'b1 && on_clock_edge($realtime)),
              $sformatf("RETON moved to %b apart from RET, a rising CLK edge and RSTB", RETON));
    end

    function automatic bit awake();
        return exit_edges >= 2;
    endfunction

    // Follow RETON in the reference. It clears the exit synchroniser, and
    // DOUT is unknown from the exit until the next read.
    task automatic follow_retention();
        bit now = RET === 1'b1 && expected_pd === 1'b1;
        if (now)
            exit_edges = 0;
        if (now != expected_reton) begin
            expected_reton = now;
            last_read_valid = 1'b0;
            dout_unknown = 1'b1;
        end
    endtask

    task automatic check_retention(input string when);
        bit clamped = expected_reton || !awake();
        check(RETON === expected_reton, $sformatf("%s: RETON = %b, expected %b", when, RETON, expected_reton));
        check(RETCL === clamped, $sformatf("%s: RETCL = %b, expected %b", when, RETCL, clamped));
        check(RST === !(release_edges >= 2 && awake()),
              $sformatf("%s: RST = %b, expected %b", when, RST, !(release_edges >= 2 && awake())));
    endtask

    task automatic check_outputs(input string when);
        logic expected_idle = expected_mode & ~expected_pd;
        check(RA === expected_ra, $sformatf("%s: RA = %b, expected %b", when, RA, expected_ra));
        check(CA === expected_ca, $sformatf("%s: CA = %b, expected %b", when, CA, expected_ca));
        check(D === expected_d, $sformatf("%s: D = %b, expected %b", when, D, expected_d));
        check(WRITE === expected_write, $sformatf("%s: WRITE = %b, expected %b", when, WRITE, expected_write));
        check(IDLEPRE === expected_idle, $sformatf("%s: IDLEPRE = %b, expected %b", when, IDLEPRE, expected_idle));
        check_retention(when);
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
            bit ret;
            bit exit_clear;
            logic [5:0] address;
            logic [3:0] data;
            realtime edge_time;

            @(posedge CLK);
            edge_time = $realtime;
            {ce, we, mode, pd, rstb, ret} = {CE === 1'b1, WE === 1'b1, MODE === 1'b1, PD === 1'b1, RSTB === 1'b1,
                                             RET === 1'b1};
            address = ADDR;
            data = DIN;
            released = release_edges >= 2;
            reset_in_cycle = 1'b0;
            exit_clear = (ret && expected_pd === 1'b1) || !rstb;

            access_enabled = ce && !pd && released && awake();
            access_write = we;
            access_address = address;
            if (rstb && release_edges < 2)
                release_edges++;
            if (exit_clear)
                exit_edges = 0;
            else if (exit_edges < 2)
                exit_edges++;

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
            follow_retention();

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
            if (expected_reton) begin
                check(DOUT === 4'b0000, $sformatf("DOUT = %b in retention, not 0", DOUT));
            end else if (reset_in_cycle) begin
                last_read_valid = 1'b0;
            end else if (access_enabled && !access_write) begin
                dout_unknown = 1'b0;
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
            end else if (dout_unknown) begin
                check(dut.dout_known === 1'b0 && DOUT === 4'bxxxx,
                      $sformatf("DOUT = %b, known %0d, after the exit and before a read", DOUT, dut.dout_known));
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
        rstb_fall_time = $realtime;
        RSTB = 1'b0;
        release_edges = 0;
        exit_edges = 0;
        {expected_mode, expected_pd} = '0;
        reset_in_cycle = 1'b1;
        dout_unknown = 1'b0;
        if (access_enabled && access_write)
            defined[access_address] = 1'b0;
        follow_retention();
        #0.01;
        check(RST === 1'b1, "RST did not rise at once with RSTB low");
        check(IDLEPRE === 1'b0, "IDLEPRE did not fall at once with RSTB low");
        check(RETON === 1'b0, "RETON did not fall at once with RSTB low");
        check(RETCL === 1'b1, "RETCL did not rise at once with RSTB low");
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

    // Keep reset and RET offsets away from CLK edges and the check times.
    function automatic real phase_offset(input int choice);
        case (choice)
            0: return 1.5;
            1: return 3.0;
            2: return 7.0;
            3: return 12.0;
            4: return 13.0;
            default: return 17.5;
        endcase
    endfunction

    // Drive RET, follow it in the reference and check the retention outputs
    // and the PD and MODE registers a short time later.
    task automatic set_ret(input logic value);
        ret_change_time = $realtime;
        RET = value;
        follow_retention();
        #0.01;
        check_retention(value ? "RET rose" : "RET fell");
        check(dut.control.pd_q === expected_pd && dut.control.mode_q === expected_mode,
              $sformatf("RET moved: PD and MODE registers %b %b, expected %b %b",
                        dut.control.pd_q, dut.control.mode_q, expected_pd, expected_mode));
    endtask

    // move RET at an offset into the cycle that the host has set up
    task automatic cycle_with_ret(input logic enable, input logic write, input logic [5:0] address,
                                  input logic [3:0] data, input real offset, input logic value);
        CE = enable;
        WE = write;
        ADDR = address;
        DIN = data;
        #(offset - HOST_DELAY);
        set_ret(value);
        next_edge();
    endtask

    task automatic request_read(input logic [5:0] address);
        cycle(1'b1, 1'b0, address, 4'b0000);
    endtask

    task automatic wait_edges(input int edges);
        repeat (edges) cycle(1'b0, 1'b0, 6'd0, 4'b0000);
    endtask

    // Register PD with a read still asked for, so that each edge up to the
    // exit would start an access if the sequencer let it.
    task automatic enter_power_down(input logic [5:0] address);
        CE = 1'b1;
        WE = 1'b0;
        ADDR = address;
        PD = 1'b1;
        next_edge();
    endtask

    // Ask for a read from the exit on, and check that the third rising edge
    // after RETON fell is the first to give ACLK, with RST and RETCL high up
    // to the second. The caller leaves RETON fallen and the next edge ahead.
    task automatic check_exit(input string name, input logic [5:0] address);
        int aclk_before = aclk_total;
        CE = 1'b1;
        WE = 1'b0;
        ADDR = address;
        PD = 1'b0;
        check(RETON === 1'b0, $sformatf("%s: RETON = %b at the exit", name, RETON));
        for (int rise = 1; rise <= 3; rise++) begin
            int expected = rise == 3 ? 1 : 0;
            bit asleep = rise < 2;
            next_edge();
            check(aclk_total - aclk_before == expected,
                  $sformatf("%s: %0d ACLK rises up to rising edge %0d after the exit, expected %0d",
                            name, aclk_total - aclk_before, rise, expected));
            check(RST === asleep && RETCL === asleep,
                  $sformatf("%s: RST = %b and RETCL = %b after rising edge %0d after the exit, expected %b",
                            name, RST, RETCL, rise, asleep));
        end
    endtask

    // Enter at each offset into the cycle and leave at each, CLK running.
    task automatic retention_phases();
        $display("logic_bench: retention entered and left at every phase of the cycle");
        for (int entry = 0; entry < 6; entry++) begin
            for (int leave = 0; leave < 6; leave++) begin
                logic [5:0] address = 6'(entry * 6 + leave);
                write_word(address, pattern(address, leave[0]));
                enter_power_down(address);
                #(phase_offset(entry) - HOST_DELAY);
                set_ret(1'b1);
                next_edge();
                next_edge();
                #(phase_offset(leave) - HOST_DELAY);
                set_ret(1'b0);
                check_exit($sformatf("exit %0.1f ns after an edge, entry %0.1f ns", phase_offset(leave),
                                     phase_offset(entry)), address);
                wait_edges(1);
            end
        end
    endtask

    // Hold retention with the host asking for accesses and moving MODE.
    task automatic retention_clock_running();
        int changes;
        $display("logic_bench: RET and PD held high for 20 edges with CLK running");
        write_word(6'd41, 4'b1001);
        enter_power_down(6'd41);
        set_ret(1'b1);
        changes = reton_changes;
        for (int count = 0; count < 20; count++) begin
            CE = $random(retention_seed);
            WE = $random(retention_seed);
            MODE = $random(retention_seed);
            ADDR = 6'($random(retention_seed));
            DIN = 4'($random(retention_seed));
            next_edge();
        end
        check(reton_changes == changes && RETON === 1'b1,
              $sformatf("RETON moved %0d times in retention with CLK running, and is %b",
                        reton_changes - changes, RETON));
        MODE = 1'b1;
        #(phase_offset(3) - HOST_DELAY);
        set_ret(1'b0);
        check_exit("exit after 20 edges", 6'd41);
        wait_edges(1);
    endtask

    // Exit through the PD register, RET staying high, in both modes.
    task automatic retention_left_by_pd();
        $display("logic_bench: retention left by PD falling with RET high");
        for (int mode = 1; mode >= 0; mode--) begin
            logic [5:0] address = 6'(12 + mode);
            MODE = mode[0];
            write_word(address, pattern(address, 1'b1));
            enter_power_down(address);
            set_ret(1'b1);
            next_edge();
            PD = 1'b0;
            next_edge();
            check(IDLEPRE === mode[0], $sformatf("IDLEPRE = %b after the exit by PD in mode %0d", IDLEPRE, mode));
            check_exit($sformatf("exit by PD in mode %0d", mode), address);

            // RET stays high while PD is low
            write_word(address, pattern(address, 1'b0));
            request_read(address);
            wait_edges(1);
            set_ret(1'b0);
        end
        MODE = 1'b1;
    endtask

    // Move RET at every phase while PD is low, then register PD under it.
    task automatic retention_ignored();
        int changes = reton_changes;
        $display("logic_bench: RET moved at every phase while PD is low");
        for (int choice = 0; choice < 6; choice++) begin
            logic [5:0] address = 6'(48 + choice);
            cycle_with_ret(1'b1, 1'b1, address, pattern(address, 1'b1), phase_offset(choice), 1'b1);
            cycle_with_ret(1'b1, 1'b0, address, 4'b0000, phase_offset(5 - choice), 1'b0);
            cycle_with_ret(1'b1, 1'b0, address, 4'b0000, phase_offset(choice), 1'b1);
            cycle_with_ret(1'b0, 1'b0, address, 4'b0000, phase_offset(5 - choice), 1'b0);
        end
        check(reton_changes == changes, $sformatf("RETON moved %0d times while PD was low", reton_changes - changes));

        $display("logic_bench: PD registered while RET is high enters retention at the edge");
        set_ret(1'b1);
        request_read(6'd48);
        enter_power_down(6'd48);
        check(RETON === 1'b1 && RETCL === 1'b1 && RST === 1'b1,
              $sformatf("RETON = %b, RETCL = %b, RST = %b after PD was registered under RET", RETON, RETCL, RST));
        next_edge();
        #(phase_offset(4) - HOST_DELAY);
        set_ret(1'b0);
        check_exit("exit after an entry at the edge", 6'd48);
        wait_edges(1);
    endtask

    // Leave by RET with PD still high, show the PD and MODE registers kept,
    // enter again at once, and leave by PD.
    task automatic retention_registers_kept();
        $display("logic_bench: PD and MODE registers kept through an exit by RET");
        for (int mode = 1; mode >= 0; mode--) begin
            logic [5:0] address = 6'(20 + mode);
            MODE = mode[0];
            write_word(address, pattern(address, mode[0]));
            enter_power_down(address);
            set_ret(1'b1);
            next_edge();
            #(phase_offset(1) - HOST_DELAY);
            set_ret(1'b0);
            next_edge();
            next_edge();
            next_edge();
            check(RST === 1'b0 && RETCL === 1'b0 && IDLEPRE === 1'b0 && aclk_rises == 0,
                  $sformatf("PD held after the exit: RST = %b, RETCL = %b, IDLEPRE = %b", RST, RETCL, IDLEPRE));
            #(phase_offset(4) - HOST_DELAY);
            set_ret(1'b1);
            check(RETON === 1'b1, "RETON did not rise at once with RET, so the PD register was lost");
            next_edge();
            PD = 1'b0;
            next_edge();
            check(IDLEPRE === mode[0], $sformatf("IDLEPRE = %b after the exit by PD in mode %0d", IDLEPRE, mode));
            check_exit($sformatf("second exit, by PD, in mode %0d", mode), address);
            set_ret(1'b0);
            wait_edges(1);
        end
        MODE = 1'b1;
    endtask

    // Stop CLK low or high before RET rises and leave before it starts again.
    task automatic retention_clock_stopped();
        for (int level = 0; level < 2; level++) begin
            logic [5:0] address = 6'(30 + level);
            string name = level ? "CLK stopped high" : "CLK stopped low";
            $display("logic_bench: retention with %s", name);
            write_word(address, pattern(address, level[0]));
            enter_power_down(address);
            stop_level = level[0];
            clock_running = 1'b0;
            #(4 * HALF_PERIOD);
            set_ret(1'b1);
            for (int count = 0; count < 3; count++) begin
                #(2 * HALF_PERIOD);
                check(CLK === level[0] && DOUT === 4'b0000 && RETON === 1'b1 && RETCL === 1'b1 && RST === 1'b1,
                      $sformatf("CLK stopped: CLK = %b, DOUT = %b, RETON = %b, RETCL = %b, RST = %b",
                                CLK, DOUT, RETON, RETCL, RST));
            end
            set_ret(1'b0);
            check(dut.dout_known === 1'b0 && DOUT === 4'bxxxx,
                  $sformatf("DOUT = %b, known %0d, at the exit with CLK stopped", DOUT, dut.dout_known));
            #(3 * HALF_PERIOD);
            clock_running = 1'b1;
            check_exit($sformatf("exit with %s", name), address);
            wait_edges(1);
        end
    endtask

    // Pull RSTB low in retention, with RET falling during the reset or kept
    // high through its release with PD low.
    task automatic retention_reset();
        $display("logic_bench: RSTB during retention");
        for (int choice = 0; choice < 6; choice++) begin
            logic [5:0] address = 6'(56 + choice);
            write_word(address, pattern(address, choice[0]));
            enter_power_down(address);
            #(phase_offset(1) - HOST_DELAY);
            set_ret(1'b1);
            next_edge();
            #(phase_offset(choice) - HOST_DELAY);
            assert_reset();
            PD = 1'b0;
            next_edge();
            if (choice[0])
                set_ret(1'b0);
            next_edge();
            RSTB = 1'b1;
            check_exit($sformatf("reset release %0.1f ns into retention", phase_offset(choice)), address);
            set_ret(1'b0);
            wait_edges(1);
        end
    endtask

    task automatic retention_cases();
        retention_phases();
        retention_clock_running();
        retention_left_by_pd();
        retention_ignored();
        retention_registers_kept();
        retention_clock_stopped();
        retention_reset();
    endtask

    // Run seeded random traffic with occasional reset pulses. RET draws from
    // a seed of its own, so the rest of the traffic is as it was without it.
    task automatic random_traffic();
        int entries = retention_entries;
        $display("logic_bench: %0d random cycles, seed %0d, RET seed %0d", RANDOM_CYCLES, RANDOM_SEED, RETENTION_SEED);
        for (int count = 0; count < RANDOM_CYCLES; count++) begin
            bit move;
            real offset;

            if ($unsigned($random(seed)) % 20 == 0)
                MODE = ~MODE;
            if (PD)
                PD = $unsigned($random(seed)) % 5 != 0;
            else
                PD = $unsigned($random(seed)) % 40 == 0;

            // move RET now and then, mostly in power-down
            if (RET)
                move = $unsigned($random(retention_seed)) % 4 == 0;
            else
                move = $unsigned($random(retention_seed)) % (PD ? 2 : 60) == 0;
            offset = phase_offset($unsigned($random(retention_seed)) % 6);

            if ($unsigned($random(seed)) % 200 == 0) begin
                CE = $unsigned($random(seed)) % 4 != 0;
                WE = $random(seed);
                ADDR = 6'($random(seed));
                DIN = 4'($random(seed));
                if (move)
                    set_ret(~RET);
                reset_pulse(phase_offset($unsigned($random(seed)) % 6), 1 + $unsigned($random(seed)) % 3);
            end else if (move) begin
                cycle_with_ret($unsigned($random(seed)) % 4 != 0, $random(seed), 6'($random(seed)), 4'($random(seed)),
                               offset, ~RET);
            end else begin
                cycle($unsigned($random(seed)) % 4 != 0, $random(seed), 6'($random(seed)), 4'($random(seed)));
            end
            if (count % 500 == 499)
                $display("logic_bench: %0d random cycles, %0d checks, %0d failures", count + 1, checks, failures);
        end
        $display("logic_bench: random traffic entered retention %0d times", retention_entries - entries);
        set_ret(1'b0);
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
        retention_cases();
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
