// ---------------------------------------------------------------------------
// hakpuf_seq_cosim.sv    sequencer with ports narrow enough for d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// The Icarus shim of d_cosim passes each port as one 32-bit word, so the
// 256 identity bits leave in sixteen 16-bit ports.
module hakpuf_seq_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        req,
    input  logic        puf_wake,
    input  logic [15:0] puf_dout,

    output logic        ready,
    output logic        busy,
    output logic        done,
    output logic        id_valid,
    output logic        health_fail,
    output logic        wake_timeout,
    output logic [8:0]  ones_count,
    output logic [15:0] id_word0,
    output logic [15:0] id_word1,
    output logic [15:0] id_word2,
    output logic [15:0] id_word3,
    output logic [15:0] id_word4,
    output logic [15:0] id_word5,
    output logic [15:0] id_word6,
    output logic [15:0] id_word7,
    output logic [15:0] id_word8,
    output logic [15:0] id_word9,
    output logic [15:0] id_word10,
    output logic [15:0] id_word11,
    output logic [15:0] id_word12,
    output logic [15:0] id_word13,
    output logic [15:0] id_word14,
    output logic [15:0] id_word15,
    output logic        puf_pwr,
    output logic        puf_ren,
    output logic [3:0]  puf_addr
);

    logic [255:0] id_bits;

    hakpuf_seq sequencer (.*);

    // Identity words
    assign id_word0 = id_bits[15:0];
    assign id_word1 = id_bits[31:16];
    assign id_word2 = id_bits[47:32];
    assign id_word3 = id_bits[63:48];
    assign id_word4 = id_bits[79:64];
    assign id_word5 = id_bits[95:80];
    assign id_word6 = id_bits[111:96];
    assign id_word7 = id_bits[127:112];
    assign id_word8 = id_bits[143:128];
    assign id_word9 = id_bits[159:144];
    assign id_word10 = id_bits[175:160];
    assign id_word11 = id_bits[191:176];
    assign id_word12 = id_bits[207:192];
    assign id_word13 = id_bits[223:208];
    assign id_word14 = id_bits[239:224];
    assign id_word15 = id_bits[255:240];

endmodule
