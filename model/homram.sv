// homram real-number model

`timescale 1ns/1ps

module homram (
    input  logic       CLK,
    input  logic       CE,
    input  logic       WE,
    input  logic       MODE,
    input  logic       PD,
    input  logic       RSTB,
    input  logic       RET,
    input  logic [5:0] ADDR,
    input  logic [3:0] DIN,
    output logic [3:0] DOUT
);

    localparam int WORDS = 64;
    localparam int PARAMETERS = 11;

    real T_CLOCK_NS;
    real T_DECODE_NS;
    real T_WORDLINE_NS;
    real T_SAE_NS;
    real SLEW_BL_MV_NS;
    real MUX_TRANSFER;
    real OFFSET_MV;
    real T_RESOLVE_NS;
    real T_OUTPUT_NS;
    real T_PRECHARGE_NS;
    real T_RESTORE_NS;

    real t_open;
    real split_mv;
    real t_sense;
    real t_acc;
    real t_wlen;
    real t_cell;
    real t_sae;

    logic [3:0] RA;
    logic [1:0] CA;
    logic [3:0] D;
    logic       WRITE;
    logic       IDLEPRE;
    logic       ACLK;
    logic       RST;
    logic       RETON;
    logic       RETCL;

    logic [3:0] memory [WORDS];
    bit         word_known [WORDS];
    // The benches read dout_known through the hierarchy.
    /* verilator lint_off UNUSEDSIGNAL */
    bit         dout_known;
    /* verilator lint_on UNUSEDSIGNAL */
    int         accesses;
    int         reset_count;
    int         retention_count;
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

    // Read the parameters at time 0 from the file that +homram_params= names.
    // The first access starts at an ACLK rise, two clock edges after reset at
    // the earliest, so no process reads them before they are set.
    initial begin
        read_parameters();

        // compute the read
        t_open = T_SAE_NS - T_WORDLINE_NS;
        split_mv = SLEW_BL_MV_NS * t_open * MUX_TRANSFER;
        t_sense = t_open + T_RESOLVE_NS;
        t_acc = T_CLOCK_NS + T_DECODE_NS + T_WORDLINE_NS + t_sense + T_OUTPUT_NS;

        // time the phases from ACLK
        t_wlen = T_CLOCK_NS + T_DECODE_NS;
        t_cell = t_wlen + T_WORDLINE_NS;
        t_sae = t_wlen + T_SAE_NS;
    end

    function automatic string parameter_name(input int index);
        case (index)
            0: return "T_CLOCK_NS";
            1: return "T_DECODE_NS";
            2: return "T_WORDLINE_NS";
            3: return "T_SAE_NS";
            4: return "SLEW_BL_MV_NS";
            5: return "MUX_TRANSFER";
            6: return "OFFSET_MV";
            7: return "T_RESOLVE_NS";
            8: return "T_OUTPUT_NS";
            9: return "T_PRECHARGE_NS";
            default: return "T_RESTORE_NS";
        endcase
    endfunction

    function automatic int parameter_index(input string name);
        for (int index = 0; index < PARAMETERS; index++)
            if (name == parameter_name(index))
                return index;
        return -1;
    endfunction

    function automatic bit is_space(input byte character);
        return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    // the position after an optional sign
    function automatic int after_sign(input string text, input int position);
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            return position + 1;
        return position;
    endfunction

    // the position after a run of digits, which may be empty
    function automatic int after_digits(input string text, input int position);
        while (position < text.len() && is_digit(text[position]))
            position++;
        return position;
    endfunction

    // accept a decimal number, with an optional exponent, and nothing else
    function automatic bit is_number(input string text);
        int start;
        int position;
        int digits;
        start = after_sign(text, 0);
        position = after_digits(text, start);
        digits = position - start;
        if (position < text.len() && text[position] == ".") begin
            start = position + 1;
            position = after_digits(text, start);
            digits += position - start;
        end
        if (digits == 0)
            return 1'b0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            start = after_sign(text, position + 1);
            position = after_digits(text, start);
            if (position == start)
                return 1'b0;
        end
        return position == text.len();
    endfunction

    task automatic set_parameter(input int index, input real value);
        case (index)
            0: T_CLOCK_NS = value;
            1: T_DECODE_NS = value;
            2: T_WORDLINE_NS = value;
            3: T_SAE_NS = value;
            4: SLEW_BL_MV_NS = value;
            5: MUX_TRANSFER = value;
            6: OFFSET_MV = value;
            7: T_RESOLVE_NS = value;
            8: T_OUTPUT_NS = value;
            9: T_PRECHARGE_NS = value;
            default: T_RESTORE_NS = value;
        endcase
    endtask

    // Read "NAME VALUE" lines, with "#" starting a comment. Every fault is
    // reported before the run stops, so one run names all that is wrong.
    // The task is static because Icarus 13 crashes on a string queue in an
    // automatic task.
    task read_parameters();
        string path;
        string line;
        string tokens [$];
        bit    seen [PARAMETERS];
        int    file;
        int    number;
        int    errors;
        int    index;
        int    start;

        number = 0;
        errors = 0;
        for (index = 0; index < PARAMETERS; index++)
            seen[index] = 1'b0;

        if (!$value$plusargs("homram_params=%s", path)) begin
            $display("error: no +homram_params= names the model's parameter file");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open the model's parameter file %s", path);
            $fatal(1);
        end

        while ($fgets(line, file) != 0) begin
            number++;

            // split the line before its comment into words
            tokens.delete();
            start = 0;
            for (int position = 0; position <= line.len(); position++) begin
                if (position == line.len() || line[position] == "#" || is_space(line[position])) begin
                    if (position > start)
                        tokens.push_back(line.substr(start, position - 1));
                    start = position + 1;
                    if (position < line.len() && line[position] == "#")
                        break;
                end
            end

            if (tokens.size() == 0)
                continue;
            if (tokens.size() != 2) begin
                while (line.len() > 0 && is_space(line[line.len() - 1]))
                    line = line.substr(0, line.len() - 2);
                $display("error: %s line %0d is not a name and a value: %s", path, number, line);
                errors++;
                continue;
            end
            index = parameter_index(tokens[0]);
            if (index < 0) begin
                $display("error: %s line %0d names an unknown parameter %s", path, number, tokens[0]);
                errors++;
            end else if (seen[index]) begin
                $display("error: %s line %0d sets %s a second time", path, number, tokens[0]);
                errors++;
            end else if (!is_number(tokens[1])) begin
                $display("error: %s line %0d gives %s the value %s, which is not a number",
                         path, number, tokens[0], tokens[1]);
                seen[index] = 1'b1;
                errors++;
            end else begin
                set_parameter(index, tokens[1].atoreal());
                seen[index] = 1'b1;
            end
        end
        $fclose(file);

        for (index = 0; index < PARAMETERS; index++)
            if (!seen[index]) begin
                $display("error: %s sets no %s", path, parameter_name(index));
                errors++;
            end
        if (errors > 0)
            $fatal(1);
        $display("model: %0d parameters read from %s", PARAMETERS, path);
    endtask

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

    // Clamp DOUT to 0 V in retention. The periphery that holds DOUT is
    // switched off, so DOUT is unknown from the exit until the next read
    // lands. The array keeps its words. RST rises with RETON, so an access
    // that retention cuts is handled as one that RST cuts.
    always @(RETON) begin
        if (RETON === 1'b1) begin
            retention_count = retention_count + 1;
            DOUT = 4'b0000;
        end else begin
            DOUT = 4'bx;
        end
        dout_known = 1'b0;
    end

    // Start one access per ACLK rise. An access that starts while the chain
    // still runs the one before is marked overlapped and gives unknown data,
    // since the chain cannot be set again before its terminal count. Only
    // the sequencer keeps ACLK low while RETCL clamps the wordlines. An
    // access that it lets through then is marked overlapped too, so that
    // the benches see it fail rather than pass unblocked.
    always @(posedge ACLK) begin
        fork
            access($realtime, busy != 0 || RETCL !== 1'b0);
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
        int retentions = retention_count;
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

        // Drive DOUT, unless retention came since the access started.
        wait_until(start, t_acc);
        if (retention_count != retentions)
            return;
        DOUT = known ? value : 4'bx;
        dout_known = known;
    endtask

endmodule
