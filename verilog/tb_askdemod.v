// =============================================================================
// tb_askdemod.v   askdemod model driven with a bit pattern
// =============================================================================

`timescale 1ns/1ps

module tb_askdemod;

    parameter real    BIT_PERIOD_NS = 1.0e9 / 240.0e3;
    parameter real    RISE_DELAY_NS = -1.0;    // negative keeps the model's own value
    parameter real    FALL_DELAY_NS = -1.0;
    parameter integer POWER_BITS    = 30;

    localparam integer MAX_BITS = 4096;

    // The transistor-level bench stops 1.5 bits after the last bit.
    localparam real TAIL_BITS = 1.5;

    reg              in;
    wire             out;
    reg              bits [1:MAX_BITS];
    integer          count;
    reg [8*1024-1:0] pattern_path;
    reg [8*64-1:0]   problem;
    integer          problem_line;

`ifdef USE_POWER_PINS
    reg  vdd_drive;
    reg  vss_drive;
    wire vdd = vdd_drive;
    wire vss = vss_drive;
`define DUT_PORTS (.vdd(vdd), .vss(vss), .in(in), .out(out))
`else
`define DUT_PORTS (.in(in), .out(out))
`endif

    // ------------------------------------------------------------------------
    // Model, with the delays given on the command line
    // ------------------------------------------------------------------------

    generate
        if (RISE_DELAY_NS >= 0.0 && FALL_DELAY_NS >= 0.0) begin : model
            askdemod #(.RISE_DELAY_NS(RISE_DELAY_NS), .FALL_DELAY_NS(FALL_DELAY_NS),
                       .BIT_PERIOD_NS(BIT_PERIOD_NS)) dut `DUT_PORTS;
        end else if (RISE_DELAY_NS >= 0.0) begin : model
            askdemod #(.RISE_DELAY_NS(RISE_DELAY_NS), .BIT_PERIOD_NS(BIT_PERIOD_NS)) dut `DUT_PORTS;
        end else if (FALL_DELAY_NS >= 0.0) begin : model
            askdemod #(.FALL_DELAY_NS(FALL_DELAY_NS), .BIT_PERIOD_NS(BIT_PERIOD_NS)) dut `DUT_PORTS;
        end else begin : model
            askdemod #(.BIT_PERIOD_NS(BIT_PERIOD_NS)) dut `DUT_PORTS;
        end
    endgenerate

    // ------------------------------------------------------------------------
    // Pattern file
    // ------------------------------------------------------------------------

    // Lines hold 0 or 1, or start with # for a comment.
    task read_pattern;
        integer file;
        integer character;
        integer column;
        reg     comment;
        reg     value;
        begin
            count        = 0;
            problem      = 0;
            problem_line = 1;
            column       = 0;
            comment      = 0;

            file = $fopen(pattern_path, "r");
            if (file == 0) begin
                problem      = "no such pattern file";
                problem_line = 0;
            end
            else
                character = $fgetc(file);

            while (file != 0 && problem == 0 && character != -1) begin
                if (character == "\n") begin
                    if (!comment && column != 1)
                        problem = "expected 0 or 1";
                    else begin
                        if (!comment) begin
                            count       = count + 1;
                            bits[count] = value;
                        end
                        problem_line = problem_line + 1;
                        column       = 0;
                        comment      = 0;
                    end
                end else if (!comment && character != "\r") begin
                    if (column == 0 && character == "#")
                        comment = 1;
                    else if (column == 0 && (character == "0" || character == "1")) begin
                        value  = character == "1";
                        column = 1;
                    end else
                        problem = "expected 0 or 1";
                end
                if (count == MAX_BITS)
                    problem = "too many bits";
                if (problem == 0)
                    character = $fgetc(file);
            end

            // last line without a newline
            if (file != 0 && problem == 0 && !comment && column == 1) begin
                count       = count + 1;
                bits[count] = value;
            end
            if (file != 0 && problem == 0 && count == 0)
                problem = "pattern holds no bits";
            if (file != 0)
                $fclose(file);
        end
    endtask

    // ------------------------------------------------------------------------
    // Printed trace
    // ------------------------------------------------------------------------

    always @(out)
        $display("out %t %b", $realtime, out);

`ifdef USE_POWER_PINS
    always @(vdd or vss)
        $display("supply %t vdd %b vss %b", $realtime, vdd, vss);
`endif

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    integer number;
    integer last;
    real    stop;

    initial begin
        $timeformat(-9, 3, "", 0);
        in = 1'bx;
`ifdef USE_POWER_PINS
        vdd_drive = 1'b1;
        vss_drive = 1'b0;
        $strobe("supply %t vdd %b vss %b", $realtime, vdd, vss);
`endif
        $strobe("out %t %b", $realtime, out);

        if (!$value$plusargs("pattern=%s", pattern_path)) begin
            $display("error no +pattern=FILE given");
            $finish(0);
        end else begin
            read_pattern;
            if (problem != 0) begin
                if (problem_line == 0)
                    $display("error %0s: %0s", pattern_path, problem);
                else
                    $display("error %0s:%0d: %0s", pattern_path, problem_line, problem);
                $finish(0);
            end else begin
                $display("model rise_ns %0.3f fall_ns %0.3f period_ns %0.3f",
                         model.dut.RISE_DELAY_NS, model.dut.FALL_DELAY_NS, model.dut.BIT_PERIOD_NS);
                $display("pattern bits %0d", count);

`ifdef USE_POWER_PINS
                last = count < POWER_BITS ? count : POWER_BITS;
                stop = POWER_BITS * BIT_PERIOD_NS;
`else
                last = count;
                stop = (count + TAIL_BITS) * BIT_PERIOD_NS;
`endif
                // Each bit starts at its own absolute time, so rounding to
                // the 1 ps step never accumulates over the pattern.
                for (number = 1; number <= last; number = number + 1) begin
                    #((number - 1) * BIT_PERIOD_NS - $realtime);
                    in = bits[number];
                end

                #(stop - $realtime);
                $display("finished %t", $realtime);
                $finish(0);
            end
        end
    end

`ifdef USE_POWER_PINS
    // vdd low, vss high, vdd unknown and vdd floating, each for 3/4 of a bit
    initial begin
        #( 6.25 * BIT_PERIOD_NS) vdd_drive = 1'b0;
        #( 0.75 * BIT_PERIOD_NS) vdd_drive = 1'b1;
        #( 5.25 * BIT_PERIOD_NS) vss_drive = 1'b1;
        #( 0.75 * BIT_PERIOD_NS) vss_drive = 1'b0;
        #( 5.25 * BIT_PERIOD_NS) vdd_drive = 1'bx;
        #( 0.75 * BIT_PERIOD_NS) vdd_drive = 1'b1;
        #( 5.25 * BIT_PERIOD_NS) vdd_drive = 1'bz;
        #( 0.75 * BIT_PERIOD_NS) vdd_drive = 1'b1;
    end
`endif

endmodule

`undef DUT_PORTS
