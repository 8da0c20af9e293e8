// Pepper-trip control logic with its ports packed for ngspice's d_cosim

`timescale 1ns / 1ps

// One input and one output vector keep the bridge pin order fixed whatever order the
// simulator lists ports in. d_cosim takes the most significant bit first.
module cosim_ctrl (
    input  logic [10:0] pins_in,
    output logic [18:0] pins_out
);

    droop_ctrl ctrl (
        .clk        (pins_in[10]),
        .rst_n      (pins_in[9]),
        .clear      (pins_in[8]),
        .trip       (pins_in[7]),
        .channel_req(pins_in[6:5]),
        .code_req   (pins_in[4:0]),
        .en         (pins_out[18]),
        .sel        (pins_out[17:16]),
        .code       (pins_out[15:11]),
        .valid      (pins_out[10]),
        .droop      (pins_out[9]),
        .flag       (pins_out[8]),
        .count      (pins_out[7:0])
    );

endmodule
