// Behavioural model of the analog monitor for the logic benches

`timescale 1ns / 1ps

module monitor_model #(
    // clock fall to trip, worst measured 1.04 ns (slow, 1.08 V)
    parameter real LATENCY_NS         = 1.0,
    // Settling measured on transistors plus the 20% that the masks must leave: the hold cap
    // from empty to code 0 at slow in 737.5 ns, code 31 to 0 at slow in 462.3 ns, and
    // the sense node and PA1 within 7.25 ns of en rising (the capture on the 5th edge of a
    // change was right at every corner and crossing, the 4th wrong at one).
    parameter real RESET_SETTLE_NS    = 885.0,
    parameter real CODE_SETTLE_NS     = 555.0,
    parameter real CHANNEL_SETTLE_NS  = 8.7
) (
    input  logic       clk,
    // The monitor has no reset pin. rst_n stands for the power-up of the block, which empties
    // the hold cap, so the reference counts its settling from the release.
    input  logic       rst_n,
    input  real        rail0,
    input  real        rail1,
    input  real        rail2,
    input  real        rail3,
    input  logic [4:0] code,
    input  logic [1:0] sel,
    input  logic       en,
    output logic       trip
);

    realtime settled_at;
    realtime enabled_at;
    real     rail;
    real     threshold;
    logic    decision;

    initial begin
        settled_at = 1.0e30;
        enabled_at = 0.0;
        trip           = 1'bx;
    end

    // reference settling
    always @(negedge rst_n)
        settled_at = 1.0e30;

    always @(posedge rst_n)
        settled_at = $realtime + RESET_SETTLE_NS;

    always @(code)
        if ($realtime + CODE_SETTLE_NS > settled_at)
            settled_at = $realtime + CODE_SETTLE_NS;

    always @(posedge en)
        enabled_at = $realtime;

    function automatic real selected(input logic [1:0] channel);
        case (channel)
            2'd0:    return rail0;
            2'd1:    return rail1;
            2'd2:    return rail2;
            default: return rail3;
        endcase
    endfunction

    // evaluation
    always @(negedge clk) begin
        threshold = 0.650 + 0.010 * code;
        rail      = selected(sel);

        // An unsettled reference makes every decision unknown, with en low too, and so does
        // an unsettled sense node after en rises.
        // Icarus 13 reports $isunknown of a concatenation of ports as 1, so the reduction
        // XOR tests for unknown bits instead.
        if (rst_n !== 1'b1 || $realtime < settled_at || (^{code, sel, en}) === 1'bx)
            decision = 1'bx;
        else if (!en)
            decision = 1'b1;
        else if ($realtime - enabled_at < CHANNEL_SETTLE_NS)
            decision = 1'bx;
        else
            decision = rail < threshold;

        trip <= #(LATENCY_NS) decision;
    end

endmodule
