// Reset test of droop_ctrl: no unknown or floating output in or after reset

`timescale 1ns / 1ps

module reset_test;

    localparam int  CHECKED_CYCLES = 700;
    localparam real REFERENCE_SETTLE_NS = 737.5;
    localparam int  OUTPUT_BITS = 19;

    logic       clk;
    logic       hold_clock;
    logic       rst_n;
    logic [4:0] code_req;
    logic [1:0] channel_req;
    logic       clear;
    logic       trip;
    logic [4:0] code;
    logic [1:0] sel;
    logic       en;
    logic       valid;
    logic       droop;
    logic       flag;
    logic [7:0] count;

    droop_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .code_req   (code_req),
        .channel_req(channel_req),
        .clear      (clear),
        .trip       (trip),
        .code       (code),
        .sel        (sel),
        .en         (en),
        .valid      (valid),
        .droop      (droop),
        .flag       (flag),
        .count      (count)
    );

    initial begin
        clk = 1'b0;
        forever begin
            #2.5 clk = 1'b1;
            #2.5 clk = 1'b0;
            while (hold_clock) #1;
        end
    end

    string                  phase;
    logic [OUTPUT_BITS-1:0] ever_unknown = '0;
    int                     phase_unknowns;

    // Every bit is tested alone, because a floating bit must count like an unknown one.
    task automatic check_outputs(input string moment);
        logic [OUTPUT_BITS-1:0] outputs;
        logic [OUTPUT_BITS-1:0] unknown;
        outputs = {code, sel, en, valid, droop, flag, count};
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            unknown[bit_index] = outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1;
        if (unknown != '0) begin
            phase_unknowns++;
            if (phase_unknowns <= 5)
                $display("  %s, %s at %0.1f ns: code %b sel %b en %b valid %b droop %b flag %b count %b",
                         phase, moment, $realtime, code, sel, en, valid, droop, flag, count);
        end
        ever_unknown = ever_unknown | unknown;
    endtask

    task automatic cycles_checked(input int cycles, input string moment, input bit toggle_trip);
        repeat (cycles) begin
            @(negedge clk);
            check_outputs(moment);
            if (toggle_trip && trip !== 1'bx)
                trip = ~trip;
        end
    endtask

    task automatic end_phase;
        $display("phase %s: %0d checks with unknown outputs", phase, phase_unknowns);
    endtask

    initial begin
        hold_clock  = 1'b0;
        rst_n       = 1'b1;
        code_req    = 5'd21;
        channel_req = 2'd2;
        clear       = 1'b0;
        trip        = 1'b0;

        // Power-up with every input driven. Reset comes before the first clock edge, so no
        // register holds a value from before it.
        phase          = "inputs driven";
        phase_unknowns = 0;
        #1;
        rst_n = 1'b0;
        #0.1;
        check_outputs("at assertion");
        cycles_checked(5, "in reset", 1'b1);
        #1 rst_n = 1'b1;
        cycles_checked(CHECKED_CYCLES, "after release", 1'b1);
        clear = 1'b1;
        cycles_checked(2, "with clear", 1'b1);
        clear = 1'b0;
        end_phase();

        // Inputs unknown during reset, asserted with the clock held. Trip stays unknown for
        // the reference settling after release, as the monitor's would. Code 0 is the reset
        // value, so no code mask hides a short reset mask.
        phase          = "inputs unknown";
        phase_unknowns = 0;
        hold_clock     = 1'b1;
        @(negedge clk);
        #1;
        code_req    = 'x;
        channel_req = 'x;
        clear       = 1'bx;
        trip        = 1'bx;
        rst_n       = 1'b0;
        #0.1;
        check_outputs("at assertion, clock held");
        #20;
        check_outputs("in reset, clock held");
        hold_clock = 1'b0;
        cycles_checked(5, "in reset", 1'b0);
        #1;
        code_req    = 5'd0;
        channel_req = 2'd1;
        clear       = 1'b0;
        rst_n       = 1'b1;
        fork
            begin
                #(REFERENCE_SETTLE_NS) trip = 1'b1;
            end
            cycles_checked(CHECKED_CYCLES, "after release", 1'b1);
        join
        end_phase();

        $display("reset_unknowns = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
