// Pepper-trip control: channel and code sequencing, capture masks and droop events
//
// The block registers the code and channel requests and drives the monitor's code, sel and en
// pins. A channel change drops en on one edge, moves sel on the next and raises en on the third,
// so two channels are never on together. Captures of trip on the rising edge are thrown away
// while en was low in the cycle before, and for a settling count after en rises, a code change
// and reset. Captures that count drive the droop output, a sticky flag and an 8-bit saturating
// count of droop onsets, which clear resets.

`timescale 1ns / 1ps

module droop_ctrl #(
    // Settling on transistors plus at least 20%. Channel: the first capture after en rises
    // was wrong at ss 125 C 1.08 V and the second right (7.5 ns), so two captures are masked.
    parameter int CHANNEL_SETTLE = 2,
    // Code 31 to 0 at slow and at ss, -40 C, 1.32 V: 462.3 ns, so at least 111 cycles of 5 ns.
    parameter int CODE_MASK      = 112,
    // Hold cap from empty to code 0 at slow: 737.5 ns, so at least 177 cycles.
    parameter int RESET_MASK     = 180
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] code_req,
    input  logic [1:0] channel_req,
    input  logic       clear,
    input  logic       trip,
    output logic [4:0] code,
    output logic [1:0] sel,
    output logic       en,
    output logic       valid,
    output logic       droop,
    output logic       flag,
    output logic [7:0] count
);

    localparam int MASK_BITS = $clog2((RESET_MASK > CODE_MASK ? RESET_MASK : CODE_MASK) + 1);

    typedef enum logic [1:0] {
        IDLE,
        DROP,
        MOVE,
        RAISE
    } channel_state_t;

    logic [4:0]           code_q;
    logic [1:0]           channel_q;
    channel_state_t       state;
    logic [MASK_BITS-1:0] mask;

    logic code_change;
    logic [MASK_BITS-1:0] mask_next;

    // request registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_q    <= '0;
            channel_q <= '0;
        end else begin
            code_q    <= code_req;
            channel_q <= channel_req;
        end
    end

    // A capture counts only if en was high for the whole evaluation before this edge.
    assign valid = en && mask == '0;

    assign code_change = code_q != code;

    // mask counter, the longer mask wins
    always_comb begin
        mask_next = mask == '0 ? '0 : mask - 1'b1;
        if (code_change && mask_next < MASK_BITS'(CODE_MASK))
            mask_next = MASK_BITS'(CODE_MASK);
        if (state == RAISE && mask_next < MASK_BITS'(CHANNEL_SETTLE))
            mask_next = MASK_BITS'(CHANNEL_SETTLE);
    end

    // Leaving reset is a channel change to the requested channel, so it starts in DROP.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= DROP;
            sel   <= '0;
            en    <= 1'b0;
            code  <= '0;
            mask  <= MASK_BITS'(RESET_MASK);
        end else begin
            mask <= mask_next;
            code <= code_q;

            case (state)
                IDLE: if (channel_q != sel) begin
                    en    <= 1'b0;
                    state <= MOVE;
                end
                DROP: begin
                    en    <= 1'b0;
                    state <= MOVE;
                end
                MOVE: begin
                    sel   <= channel_q;
                    state <= RAISE;
                end
                RAISE: begin
                    en    <= 1'b1;
                    state <= IDLE;
                end
                default: state <= IDLE;
            endcase
        end
    end

    // droop output, flag and count
    // trip reaches the block late in the cycle, so it only passes one gate into the droop
    // flip-flop. The flag and the count follow droop on the next edge, and a clear while
    // droop shows a capture wins over it. A droop still present after a clear counts again.
    // The onset detector keeps the last capture that counted through a mask, so a code or
    // channel change inside one droop does not count it twice.
    logic droop_before;
    logic droop_valid;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            droop        <= 1'b0;
            droop_valid  <= 1'b0;
            droop_before <= 1'b0;
            flag         <= 1'b0;
            count        <= '0;
        end else begin
            droop       <= trip && valid;
            droop_valid <= valid;
            if (clear)
                droop_before <= 1'b0;
            else if (droop_valid)
                droop_before <= droop;
            if (clear) begin
                flag  <= 1'b0;
                count <= '0;
            end else begin
                if (droop)
                    flag <= 1'b1;
                if (droop && !droop_before && count != 8'hff)
                    count <= count + 1'b1;
            end
        end
    end

endmodule
