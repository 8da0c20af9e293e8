// Self-checking bench of droop_ctrl with the monitor model

`timescale 1ns / 1ps

module droop_ctrl_tb;

    // figures of the specification, kept apart from the RTL parameters on purpose
    localparam int CHANNEL_SETTLE = 2;
    localparam int CODE_MASK      = 112;
    localparam int RESET_MASK     = 180;

    // The bench ends by $finish well before this, so hitting it means a hung case.
    localparam int WATCHDOG_CYCLES = 20000;
    localparam int SHOWN_MISMATCHES = 20;

    localparam real HEALTHY = 1.0;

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
    real        rail0, rail1, rail2, rail3;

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

    monitor_model monitor (
        .clk  (clk),
        .rst_n(rst_n),
        .rail0(rail0),
        .rail1(rail1),
        .rail2(rail2),
        .rail3(rail3),
        .code (code),
        .sel  (sel),
        .en   (en),
        .trip (trip)
    );

    // 200 MHz clock, held high (the monitor's reset phase) while hold_clock is set
    initial begin
        clk = 1'b0;
        forever begin
            #2.5 clk = 1'b1;
            while (hold_clock) #1;
            #2.5 clk = 1'b0;
        end
    end

    int cycles = 0;

    always @(posedge clk) begin
        cycles++;
        if (cycles > WATCHDOG_CYCLES)
            $fatal(1, "watchdog: %0d cycles without reaching the end of the bench", cycles);
    end

    // reference model
    logic [4:0] ref_code_req;
    logic [1:0] ref_channel_req;
    logic [4:0] ref_code;
    logic [1:0] ref_sel;
    logic       ref_en;
    logic       ref_valid;
    logic       ref_droop;
    logic       ref_droop_before;
    logic       ref_droop_valid;
    logic       ref_flag;
    logic [7:0] ref_count;
    int         edges;
    int         blind_until;
    int         move_edge;
    int         raise_edge;

    function automatic int longer(input int a, input int b);
        return a > b ? a : b;
    endfunction

    // Edges count from the first one after reset release. A capture on edge N counts only if
    // N > blind_until and en stayed high since the edge before.
    always @(negedge rst_n) begin
        ref_code_req    = '0;
        ref_channel_req = '0;
        ref_code        = '0;
        ref_sel         = '0;
        ref_en          = 1'b0;
        ref_valid       = 1'b0;
        ref_droop       = 1'b0;
        ref_droop_before = 1'b0;
        ref_droop_valid = 1'b0;
        ref_flag        = 1'b0;
        ref_count       = '0;
        edges           = 0;
        blind_until     = RESET_MASK;
        move_edge       = 2;
        raise_edge      = 3;
    end

    always @(posedge clk) if (rst_n === 1'b1) begin
        logic captured;

        edges++;

        // capture of the evaluation that ended on this edge
        // flag and count follow the capture that droop showed since the last edge
        // An onset is judged against the last capture that counted, masked ones skipped.
        captured = ref_valid ? trip : 1'b0;
        if (clear) begin
            ref_flag  = 1'b0;
            ref_count = '0;
        end else if (ref_droop === 1'b1) begin
            ref_flag = 1'b1;
            if (ref_droop_before !== 1'b1 && ref_count != 8'd255)
                ref_count = ref_count + 8'd1;
        end
        if (clear)
            ref_droop_before = 1'b0;
        else if (ref_droop_valid)
            ref_droop_before = ref_droop;
        ref_droop       = captured;
        ref_droop_valid = ref_valid;

        // break-before-make channel sequence
        if (edges == move_edge) begin
            ref_sel = ref_channel_req;
        end else if (edges == raise_edge) begin
            ref_en      = 1'b1;
            blind_until = longer(blind_until, edges + CHANNEL_SETTLE);
        end else if (edges > raise_edge && ref_channel_req != ref_sel) begin
            ref_en     = 1'b0;
            move_edge  = edges + 1;
            raise_edge = edges + 2;
        end

        // threshold code
        if (ref_code != ref_code_req) begin
            ref_code    = ref_code_req;
            blind_until = longer(blind_until, edges + CODE_MASK);
        end

        ref_code_req    = code_req;
        ref_channel_req = channel_req;
        ref_valid       = ref_en && edges + 1 > blind_until;
    end

    // scoreboard
    int    failures = 0;
    int    cases_failed = 0;
    int    unknown_events = 0;
    bit    checking = 1'b0;
    string case_name = "start";
    logic [1:0] sel_before;
    logic       en_before;
    bit         reset_since_check = 1'b0;

    // The reset values drop en and move sel at the same instant, so a reset is no channel
    // change for the break-before-make check.
    always @(negedge rst_n)
        reset_since_check = 1'b1;

    task automatic mismatch(input string what, input logic [7:0] actual, input logic [7:0] expected);
        failures++;
        if (failures <= SHOWN_MISMATCHES)
            $display("  mismatch at %0.1f ns in %s: %s is %0h, expected %0h", $realtime, case_name,
                     what, actual, expected);
    endtask

    task automatic compare(input string what, input logic [7:0] actual, input logic [7:0] expected);
        if (actual !== expected)
            mismatch(what, actual, expected);
    endtask

    // Outputs move just after a rising edge, so the falling edge sees them settled.
    always @(negedge clk) if (checking) begin
        compare("code", code, ref_code);
        compare("sel", sel, ref_sel);
        compare("en", en, ref_en);
        compare("valid", valid, ref_valid);
        compare("droop", droop, ref_droop);
        compare("flag", flag, ref_flag);
        compare("count", count, ref_count);
        if (sel !== sel_before && (en !== 1'b0 || en_before !== 1'b0) && !reset_since_check)
            mismatch("sel moved with en high, sel", sel, sel_before);
        sel_before        = sel;
        en_before         = en;
        reset_since_check = 1'b0;
    end

    // reduction XOR, since $isunknown of a concatenation is wrong in Icarus 13
    always @(droop or flag or count)
        if (checking && (^{droop, flag, count}) === 1'bx) begin
            unknown_events++;
            failures++;
            if (failures <= SHOWN_MISMATCHES)
                $display("  unknown at %0.1f ns in %s: droop %b, flag %b, count %b", $realtime,
                         case_name, droop, flag, count);
        end

    // case harness
    int failures_at_start;

    task automatic begin_case(input string name);
        case_name         = name;
        failures_at_start = failures;
    endtask

    task automatic end_case;
        int missed;
        missed = failures - failures_at_start;
        if (missed == 0) begin
            $display("case %s: PASS, 0 mismatches", case_name);
        end else begin
            cases_failed++;
            $display("case %s: FAIL, %0d mismatches", case_name, missed);
        end
    endtask

    // own expectation of a case, counted with the scoreboard
    task automatic expect_value(input string what, input int actual, input int expected);
        if (actual != expected) begin
            failures++;
            if (failures <= SHOWN_MISMATCHES)
                $display("  mismatch at %0.1f ns in %s: %s is %0d, expected %0d", $realtime,
                         case_name, what, actual, expected);
        end
    endtask

    // stimulus helpers, every change driven 1 ns after a rising edge
    task automatic step(input int edges_to_wait);
        repeat (edges_to_wait) @(posedge clk);
        #1;
    endtask

    function automatic real threshold(input int code_value);
        return 0.650 + 0.010 * code_value;
    endfunction

    task automatic healthy_rails;
        rail0 = HEALTHY;
        rail1 = HEALTHY;
        rail2 = HEALTHY;
        rail3 = HEALTHY;
    endtask

    // Returns the number of rising edges until droop is seen high, or -1 after limit edges.
    task automatic edges_to_droop(input int limit, output int found);
        found = -1;
        for (int edge_number = 1; edge_number <= limit; edge_number++) begin
            step(1);
            if (droop === 1'b1) begin
                found = edge_number;
                break;
            end
        end
    endtask

    task automatic apply_reset(input logic [4:0] code_request, input logic [1:0] channel_request);
        rst_n       = 1'b0;
        code_req    = code_request;
        channel_req = channel_request;
        clear       = 1'b0;
        step(4);
        rst_n = 1'b1;
    endtask

    // reset, then wait until every mask has run out
    task automatic settle(input logic [4:0] code_request, input logic [1:0] channel_request);
        healthy_rails();
        apply_reset(code_request, channel_request);
        step(RESET_MASK + 10);
    endtask

    int found;
    int count_before;
    int droop_rises = 0;

    always @(posedge droop)
        droop_rises++;

    initial begin
        // The first reset comes after time zero, so every process sees its falling edge.
        hold_clock  = 1'b0;
        rst_n       = 1'b1;
        code_req    = '0;
        channel_req = '0;
        clear       = 1'b0;
        healthy_rails();
        #0.5 rst_n = 1'b0;
        #0.5;
        sel_before = sel;
        en_before  = en;
        checking   = 1'b1;

        // A droop starts as en rises (edge 3 of the change). Captures 2 to 5 do not count,
        // so the first counted capture, on edge 6, must see it.
        begin_case("droop_after_channel_change");
        settle(15, 0);
        rail1 = threshold(15) - 0.020;
        step(5);
        channel_req = 2;
        step(1);
        expect_value("en after edge 0", en, 1);
        step(3);
        expect_value("sel after edge 3", sel, 2);
        rail2 = threshold(15) - 0.020;
        edges_to_droop(20, found);
        expect_value("first droop edge", found < 0 ? found : 3 + found, 6);
        step(5);
        rail2 = HEALTHY;
        step(3);
        expect_value("droop after recovery", droop, 0);
        expect_value("count", count, 1);
        expect_value("flag", flag, 1);
        end_case();

        // code request on edge 1 of a channel change: code moves on edge 2, so its mask
        // covers captures 3 to CODE_MASK + 2 and outlasts the channel's
        begin_case("code_change_during_channel_change");
        settle(15, 1);
        rail3 = threshold(20) - 0.020;
        step(5);
        channel_req = 3;
        step(1);
        code_req = 20;
        edges_to_droop(600, found);
        expect_value("first droop edge", found, CODE_MASK + 3);
        end_case();

        // channel change during a code mask: early it ends inside the mask, late it outlasts it
        begin_case("channel_change_during_code_change");
        settle(15, 0);
        rail1 = threshold(20) - 0.020;
        step(5);
        code_req = 20;
        step(21);
        channel_req = 1;
        edges_to_droop(600, found);
        expect_value("first droop edge, early change", found < 0 ? found : 20 + found, CODE_MASK + 2);
        rail1 = HEALTHY;
        rail2 = threshold(25) - 0.020;
        step(5);
        code_req = 25;
        step(CODE_MASK - 2);
        channel_req = 2;
        edges_to_droop(20, found);
        expect_value("first droop edge, late change", found < 0 ? found : CODE_MASK - 3 + found,
                     CODE_MASK + 4);
        end_case();

        // reset exit with a channel request: sel moves on edge 2, en rises on edge 3
        begin_case("reset_exit_with_channel_request");
        healthy_rails();
        rail3 = threshold(15) - 0.020;
        apply_reset(15, 3);
        step(1);
        expect_value("sel after edge 1", sel, 0);
        expect_value("en after edge 1", en, 0);
        step(1);
        expect_value("sel after edge 2", sel, 3);
        expect_value("en after edge 2", en, 0);
        step(1);
        expect_value("en after edge 3", en, 1);
        edges_to_droop(700, found);
        expect_value("first droop edge", found < 0 ? found : 3 + found, RESET_MASK + 1);
        end_case();

        begin_case("reset_exit_without_channel_request");
        healthy_rails();
        rail0 = threshold(0) - 0.020;
        apply_reset(0, 0);
        step(2);
        expect_value("sel after edge 2", sel, 0);
        expect_value("en after edge 2", en, 0);
        step(1);
        expect_value("en after edge 3", en, 1);
        edges_to_droop(700, found);
        expect_value("first droop edge", found < 0 ? found : 3 + found, RESET_MASK + 1);
        end_case();

        // A clear while droop shows a capture wins over it, for an onset and for a
        // continuing droop, and a droop still present after the clear counts again. The
        // flag and the count follow droop on the next edge.
        begin_case("clear_with_capture");
        settle(15, 0);
        rail0 = threshold(15) - 0.020;
        step(1);
        expect_value("droop at the onset", droop, 1);
        expect_value("flag at the onset", flag, 0);
        clear = 1'b1;
        step(1);
        clear = 1'b0;
        expect_value("droop with clear", droop, 1);
        expect_value("flag with clear", flag, 0);
        expect_value("count with clear", count, 0);
        step(1);
        expect_value("flag after clear", flag, 1);
        expect_value("count after clear", count, 1);
        rail0 = HEALTHY;
        step(2);
        rail0 = threshold(15) - 0.020;
        step(2);
        expect_value("count after a new onset", count, 2);
        clear = 1'b1;
        step(1);
        clear = 1'b0;
        expect_value("droop with second clear", droop, 1);
        expect_value("flag with second clear", flag, 0);
        expect_value("count with second clear", count, 0);
        rail0 = HEALTHY;
        step(3);
        end_case();

        // A code change and a channel change inside one droop count it once. A droop that
        // ends inside a mask, followed by healthy captures, lets the next one count again.
        begin_case("change_inside_one_droop");
        settle(15, 0);
        rail0 = threshold(10) - 0.020;
        step(3);
        expect_value("count at the onset", count, 1);
        code_req = 10;
        step(CODE_MASK + 10);
        expect_value("droop after the code mask", droop, 1);
        expect_value("count after the code mask", count, 1);
        rail1 = threshold(10) - 0.020;
        channel_req = 1;
        step(20);
        expect_value("sel after the channel change", sel, 1);
        expect_value("droop after the channel change", droop, 1);
        expect_value("count after the channel change", count, 1);
        rail1 = HEALTHY;
        step(5);
        rail1 = threshold(10) - 0.020;
        step(3);
        expect_value("count after a new onset", count, 2);
        code_req = 12;
        step(5);
        rail1 = HEALTHY;
        step(CODE_MASK + 10);
        expect_value("droop after a droop ended in the mask", droop, 0);
        rail1 = threshold(12) - 0.020;
        step(3);
        expect_value("count after the onset past the mask", count, 3);
        expect_value("flag", flag, 1);
        healthy_rails();
        step(3);
        end_case();

        begin_case("count_saturation");
        settle(15, 0);
        repeat (300) begin
            rail0 = threshold(15) - 0.020;
            step(1);
            rail0 = HEALTHY;
            step(1);
        end
        step(2);
        expect_value("count after 300 onsets", count, 255);
        expect_value("flag after 300 onsets", flag, 1);
        clear = 1'b1;
        step(1);
        clear = 1'b0;
        expect_value("count after clear", count, 0);
        rail0 = threshold(15) - 0.020;
        step(2);
        expect_value("count after one more onset", count, 1);
        rail0 = HEALTHY;
        step(3);
        end_case();

        // Clock held high for 5 us with healthy rails, then for 3 us while the rail falls.
        // The first must leave no trace, the second is caught on the first edge after restart.
        begin_case("clock_stop");
        settle(15, 0);
        count_before = count;
        droop_rises  = 0;
        hold_clock   = 1'b1;
        step(1);
        #5000;
        hold_clock = 1'b0;
        step(20);
        expect_value("droop rises around the first stop", droop_rises, 0);
        expect_value("count after the first stop", count, count_before);
        expect_value("flag after the first stop", flag, 0);
        hold_clock = 1'b1;
        step(1);
        #1000;
        rail0 = threshold(15) - 0.020;
        #2000;
        hold_clock = 1'b0;
        edges_to_droop(5, found);
        expect_value("first droop edge after restart", found, 1);
        step(1);
        expect_value("count after the second stop", count, count_before + 1);
        rail0 = HEALTHY;
        step(5);
        end_case();

        checking = 1'b0;
        $display("cycles = %0d", cycles);
        $display("unknown events = %0d", unknown_events);
        $display("failures = %0d", failures);
        $display("cases_failed = %0d", cases_failed);
        $finish;
    end

endmodule
