`timescale 1ns/1ps

module cusp_gain_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] gain_code,
    input  logic       gain_load,
    input  logic       enable,
    output logic [2:0] sel,
    output logic       valid,
    output logic       code_error,
    output logic       pd
);

    localparam logic [2:0] RESET_GAIN = 3'b010;

    // cycles with valid low, less one
    localparam logic [7:0] STARTUP_WAIT = 8'd255;
    localparam logic [7:0] SETTLE_WAIT = 8'd31;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] enable_sync;
    logic       enabled;
    logic [2:0] gain;
    logic [2:0] requested;
    logic [7:0] wait_count;
    logic       change;
    logic       reserved;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // enable synchroniser
    // Cleared by rst_n itself rather than by reset_n, so that a tied-high
    // enable is through it by the time the logic leaves reset.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            enable_sync <= 2'b00;
        else
            enable_sync <= {enable_sync[0], enable};

    assign enabled = enable_sync[1];

    // power-down
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            pd <= 1'b1;
        else
            pd <= !enabled;

    // code decode
    always_comb
        case (gain_code)
            2'b00:   requested = 3'b001;
            2'b01:   requested = 3'b010;
            2'b10:   requested = 3'b100;
            default: requested = 3'b000;
        endcase

    assign reserved = gain_load && requested == 3'b000;
    assign change = gain_load && !reserved && requested != gain;

    // gain and select lines
    // sel is registered so that the switches never see a decoder glitch. On a
    // change it keeps the old line for one cycle beside the new one.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            gain <= RESET_GAIN;
            sel <= RESET_GAIN;
        end else if (change) begin
            gain <= requested;
            sel <= gain | requested;
        end else begin
            sel <= gain;
        end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            code_error <= 1'b0;
        else if (gain_load)
            code_error <= reserved;

    // settling wait
    // The start-up wait is reloaded while pd is high and at the edge that
    // raises it, so valid falls with pd and counts from the edge where pd
    // falls. A change inside the start-up wait keeps the longer of the two.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            wait_count <= STARTUP_WAIT;
            valid <= 1'b0;
        end else if (pd || !enabled) begin
            wait_count <= STARTUP_WAIT;
            valid <= 1'b0;
        end else if (change) begin
            wait_count <= wait_count > SETTLE_WAIT + 8'd1 ? wait_count - 8'd1 : SETTLE_WAIT;
            valid <= 1'b0;
        end else if (wait_count != 8'd0) begin
            wait_count <= wait_count - 8'd1;
        end else begin
            valid <= 1'b1;
        end

endmodule
