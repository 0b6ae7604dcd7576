`timescale 1ns/1ps

module cusp_gain_ctrl_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] gain_code = 2'b10;
    logic       gain_load = 1'b0;
    logic       enable;
    logic [2:0] sel;
    logic       valid;
    logic       code_error;
    logic       pd;

    int unknown_outputs = 0;
    int pd_not_high = 0;
    bit clock_on = 1'b0;

    cusp_gain_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .gain_code(gain_code),
        .gain_load(gain_load),
        .enable(enable),
        .sel(sel),
        .valid(valid),
        .code_error(code_error),
        .pd(pd)
    );

    always #25 if (clock_on) clk = ~clk;

    task automatic count_unknown(string label);
        logic [5:0] outputs;
        int bad;
        outputs = {sel, valid, code_error, pd};
        bad = 0;
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                bad++;
        if (bad > 0)
            $display("%0t %s: sel %b valid %b code_error %b pd %b", $realtime, label, sel, valid,
                     code_error, pd);
        unknown_outputs += bad;
    endtask

    task automatic expect_pd_high(string label);
        if (pd !== 1'b1) begin
            $display("%0t %s: pd %b", $realtime, label, pd);
            pd_not_high++;
        end
    endtask

    task automatic edges(int count, string label, bit powered_down);
        repeat (count) begin
            @(posedge clk);
            #1;
            count_unknown(label);
            if (powered_down)
                expect_pd_high(label);
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        // rst_n falls from unknown with clk held low and enable unknown
        #10;
        rst_n = 1'b0;
        #1;
        count_unknown("reset without a clock edge");
        expect_pd_high("reset without a clock edge");

        // release with enable low, then every edge of the power-down
        enable = 1'b0;
        #20;
        clock_on = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        edges(30, "enable low after release", 1'b1);

        // enable raised, every edge until valid has risen and a load has settled
        @(negedge clk);
        enable = 1'b1;
        edges(300, "after enable rises", 1'b0);
        @(negedge clk);
        gain_load = 1'b1;
        @(negedge clk);
        gain_load = 1'b0;
        edges(40, "after a load", 1'b0);

        // enable dropped, then raised again
        @(negedge clk);
        enable = 1'b0;
        edges(2, "enable falling", 1'b0);
        edges(10, "enable low", 1'b1);
        @(negedge clk);
        enable = 1'b1;
        edges(300, "after enable rises again", 1'b0);

        // second reset with the clock stopped and pd low
        @(negedge clk);
        clock_on = 1'b0;
        #40;
        rst_n = 1'b0;
        #1;
        count_unknown("reset with the clock stopped");
        expect_pd_high("reset with the clock stopped");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("pd_not_high = %0d", pd_not_high);
        $finish;
    end

endmodule
