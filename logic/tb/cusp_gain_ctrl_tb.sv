`timescale 1ns/1ps

module cusp_gain_ctrl_tb;

    localparam real HALF_PERIOD = 25.0;
    localparam int RANDOM_CYCLES = 8000;
    localparam int NEVER = 32'h7fffffff;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] gain_code = 2'b01;
    logic       gain_load = 1'b0;
    logic       enable = 1'b1;
    logic [2:0] sel;
    logic       valid;
    logic       code_error;
    logic       pd;

    int failures = 0;
    int checks = 0;
    integer seed = 20;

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

    always #(HALF_PERIOD) clk = ~clk;

    // reference model
    // Each rule is kept as the edge number at which it takes effect, counted
    // over every rising edge of clk since time zero.
    int edge_number = 0;
    int edges_out_of_reset = 0;
    int gain_now = 4;
    int gain_before = 4;
    int overlap_edge = -1;
    int valid_edge = NEVER;
    bit error_flag = 1'b0;
    bit power_down = 1'b1;
    bit enable_seen[4];

    function automatic logic [2:0] line_of(int gain);
        case (gain)
            2: return 3'b001;
            4: return 3'b010;
            8: return 3'b100;
            default: return 3'b000;
        endcase
    endfunction

    function automatic int gain_of(logic [1:0] code);
        case (code)
            2'b00: return 2;
            2'b01: return 4;
            2'b10: return 8;
            default: return 0;
        endcase
    endfunction

    function automatic logic [2:0] model_sel();
        if (edge_number == overlap_edge)
            return line_of(gain_now) | line_of(gain_before);
        return line_of(gain_now);
    endfunction

    function automatic logic model_valid();
        return edge_number >= valid_edge;
    endfunction

    task automatic model_reset();
        edges_out_of_reset = 0;
        gain_now = 4;
        gain_before = 4;
        overlap_edge = -1;
        valid_edge = NEVER;
        error_flag = 1'b0;
        power_down = 1'b1;
    endtask

    task automatic model_load(logic [1:0] code);
        int gain;
        gain = gain_of(code);
        if (gain == 0) begin
            error_flag = 1'b1;
            return;
        end
        error_flag = 1'b0;
        if (gain == gain_now)
            return;
        gain_before = gain_now;
        gain_now = gain;
        overlap_edge = edge_number;
        if (edge_number + 32 > valid_edge)
            valid_edge = edge_number + 32;
    endtask

    // Loads count from the third edge with rst_n high. From then on pd follows
    // the inverse of enable as it was two edges earlier, and valid rises 256
    // edges after pd falls.
    task automatic model_edge();
        bit power_down_next;
        edge_number++;
        if (rst_n !== 1'b1)
            return;
        edges_out_of_reset++;
        enable_seen[edge_number % 4] = enable === 1'b1;
        if (edges_out_of_reset > 2 && gain_load)
            model_load(gain_code);
        power_down_next = edges_out_of_reset > 2 ? !enable_seen[(edge_number - 2) % 4] : 1'b1;
        if (power_down_next)
            valid_edge = NEVER;
        else if (power_down)
            valid_edge = edge_number + 256;
        power_down = power_down_next;
    endtask

    always @(negedge rst_n)
        model_reset();

    // comparison
    task automatic check(string label, bit extra_ok = 1'b1);
        logic [5:0] seen;
        logic [5:0] wanted;
        seen = {sel, valid, code_error, pd};
        wanted = {model_sel(), model_valid(), error_flag, power_down};
        checks++;
        if ($isunknown(seen) || seen !== wanted || !extra_ok) begin
            failures++;
            if (failures <= 20)
                $display("%0t %s: sel %b valid %b code_error %b pd %b, model %b %b %b %b",
                         $realtime, label, sel, valid, code_error, pd,
                         wanted[5:3], wanted[2], wanted[1], wanted[0]);
        end
    endtask

    bit running = 1'b0;

    // edges at which pd was last seen to change, read from the output itself
    logic pd_last = 1'b1;
    int pd_rise_edge = -1;
    int pd_fall_edge = -1;

    always @(posedge clk) begin
        model_edge();
        #1;
        if (running)
            check("edge");
        if (pd === 1'b1 && pd_last !== 1'b1)
            pd_rise_edge = edge_number;
        if (pd === 1'b0 && pd_last !== 1'b0)
            pd_fall_edge = edge_number;
        pd_last = pd;
    end

    // stimulus
    task automatic idle(int cycles);
        repeat (cycles) begin
            @(negedge clk);
            gain_load = 1'b0;
        end
    endtask

    task automatic load(logic [1:0] code);
        @(negedge clk);
        gain_code = code;
        gain_load = 1'b1;
    endtask

    // asserted inside the low phase of clk, far from any rising edge
    task automatic assert_reset(real offset);
        @(negedge clk);
        gain_load = 1'b0;
        #(offset);
        rst_n = 1'b0;
        #1;
        check("reset asserted");
    endtask

    int release_edge = 0;

    task automatic release_reset(real offset);
        @(negedge clk);
        #(offset);
        rst_n = 1'b1;
        release_edge = edge_number;
    endtask

    // last edge before valid was seen high
    task automatic wait_valid(output int rise_edge);
        for (int count = 0; count < 400; count++) begin
            @(posedge clk);
            #2;
            if (valid === 1'b1)
                break;
        end
        rise_edge = edge_number;
    endtask

    task automatic expect_wait_after_reset(string label);
        int rise_edge;
        release_reset(5.0);
        wait_valid(rise_edge);
        check({label, ": valid after 3 + 256 edges"}, rise_edge == release_edge + 259);
    endtask

    task automatic expect_wait_after_load(logic [1:0] code, string label);
        int load_edge;
        int overlaps;
        bit never_open;
        load(code);
        load_edge = edge_number + 1;
        overlaps = 0;
        never_open = 1'b1;
        for (int count = 0; count < 400; count++) begin
            @(posedge clk);
            #2;
            gain_load = 1'b0;
            overlaps += $countones(sel) == 2;
            never_open &= sel != 3'b000;
            if (valid === 1'b1)
                break;
        end
        check({label, ": valid 32 edges after the load, one overlap"},
              edge_number == load_edge + 32 && overlaps == 1 && never_open);
    endtask

    task automatic go_to(int gain);
        case (gain)
            2: expect_wait_after_load(2'b00, "set gain 2");
            4: expect_wait_after_load(2'b01, "set gain 4");
            8: expect_wait_after_load(2'b10, "set gain 8");
        endcase
    endtask

    int gains[3] = '{2, 4, 8};

    // enable comes from another clock domain, and is moved inside the low
    // phase of clk here so that the edge that samples it is known
    int enable_edge = 0;

    task automatic set_enable(logic level);
        @(negedge clk);
        gain_load = 1'b0;
        #7;
        enable = level;
        enable_edge = edge_number;
    endtask

    task automatic expect_power_down(string label);
        set_enable(1'b0);
        idle(4);
        check({label, ": pd rises at the third edge, valid low"},
              pd_rise_edge == enable_edge + 3 && pd === 1'b1 && valid === 1'b0);
    endtask

    task automatic expect_wake(string label);
        int rise_edge;
        set_enable(1'b1);
        idle(4);
        wait_valid(rise_edge);
        check({label, ": pd falls at the third edge, valid 256 edges later"},
              pd_fall_edge == enable_edge + 3 && rise_edge == pd_fall_edge + 256);
    endtask

    // enable held at level for exactly cycles rising edges
    task automatic enable_pulse(logic level, int cycles, string label);
        int start_edge;
        int rise_edge;
        set_enable(level);
        start_edge = enable_edge;
        idle(cycles - 1);
        set_enable(!level);
        idle(4);
        if (level == 1'b0) begin
            check({label, ": pd high for as many edges as enable was low"},
                  pd_rise_edge == start_edge + 3 && pd_fall_edge == start_edge + 3 + cycles);
            wait_valid(rise_edge);
            check({label, ": valid 256 edges after pd falls"}, rise_edge == pd_fall_edge + 256);
        end else begin
            check({label, ": pd low for as many edges as enable was high"},
                  pd_fall_edge == start_edge + 3 && pd_rise_edge == start_edge + 3 + cycles);
            idle(260);
            check({label, ": valid stays low"}, valid === 1'b0);
        end
    endtask

    task automatic power_down_cases();
        int rise_edge;

        // enable low out of reset, with loads taken in power-down
        assert_reset(6.0);
        enable = 1'b0;
        release_reset(6.0);
        idle(20);
        check("enable low out of reset", pd === 1'b1 && valid === 1'b0);
        load(2'b00);
        idle(3);
        check("change in power-down taken", sel === 3'b001 && pd === 1'b1 && valid === 1'b0);
        load(2'b11);
        idle(2);
        check("reserved code in power-down", code_error === 1'b1 && sel === 3'b001);
        load(2'b10);
        load(2'b01);
        idle(5);
        load(2'b10);
        idle(5);
        expect_wake("wake after enable low out of reset");
        check("gain loaded in power-down in force", sel === 3'b100 && code_error === 1'b0);

        // enable raised inside the reset synchroniser
        assert_reset(4.0);
        enable = 1'b0;
        idle(2);
        release_reset(4.0);
        #5;
        enable = 1'b1;
        enable_edge = edge_number;
        idle(5);
        wait_valid(rise_edge);
        check("enable raised with the release", pd_fall_edge == release_edge + 3
              && rise_edge == release_edge + 259);

        // enable dropped during a change of gain, in the overlap cycle and in the wait
        load(2'b00);
        expect_power_down("enable dropped in the overlap cycle");
        idle(2);
        check("change completed in power-down", sel === 3'b001);
        expect_wake("wake after a drop in the overlap cycle");
        load(2'b10);
        idle(10);
        expect_power_down("enable dropped in the settling wait");
        load(2'b01);
        idle(5);
        expect_wake("wake after a drop in the settling wait");
        check("gain loaded after the drop in force", sel === 3'b010);
        expect_power_down("enable dropped with valid high");
        expect_wake("wake after a drop with valid high");

        // short pulses of enable, both ways
        enable_pulse(1'b0, 1, "enable low for one cycle");
        enable_pulse(1'b0, 2, "enable low for two cycles");
        expect_power_down("power-down before the high pulses");
        enable_pulse(1'b1, 1, "enable high for one cycle");
        enable_pulse(1'b1, 2, "enable high for two cycles");
        expect_wake("wake after the high pulses");

        // a low pulse inside the wait after wake-up restarts it
        set_enable(1'b0);
        idle(300);
        set_enable(1'b1);
        idle(100);
        enable_pulse(1'b0, 1, "enable low for one cycle in the wake-up wait");

        // reset in power-down
        expect_power_down("power-down before a reset");
        assert_reset(9.0);
        idle(2);
        release_reset(9.0);
        idle(300);
        check("reset in power-down stays down", pd === 1'b1 && valid === 1'b0);
        expect_wake("wake after a reset in power-down");
    endtask

    task automatic directed();
        int rise_edge;
        int load_edge;

        // reset without a clock edge, then the start-up wait
        #3;
        rst_n = 1'b0;
        #1;
        check("first reset");
        running = 1'b1;
        idle(3);
        expect_wait_after_reset("start-up");

        // every ordered pair of gains
        foreach (gains[i])
            foreach (gains[j])
                if (i != j) begin
                    if (gain_now != gains[i])
                        go_to(gains[i]);
                    go_to(gains[j]);
                    idle(2);
                end

        // the gain in force
        if (gain_now != 4)
            go_to(4);
        load(2'b01);
        idle(1);
        check("load of the gain in force", valid === 1'b1 && sel === 3'b010);
        repeat (5) load(2'b01);
        idle(3);

        // reserved code and its clearing
        load(2'b11);
        idle(1);
        check("reserved code", code_error === 1'b1 && sel === 3'b010 && valid === 1'b1);
        load(2'b11);
        idle(4);
        load(2'b01);
        idle(1);
        check("cleared by the gain in force", code_error === 1'b0);
        load(2'b11);
        idle(2);
        expect_wait_after_load(2'b10, "cleared by a change");
        check("cleared by a change", code_error === 1'b0);

        // loads on consecutive cycles
        load(2'b00);
        load(2'b10);
        load(2'b01);
        load(2'b00);
        idle(40);
        load(2'b10);
        load(2'b10);
        load(2'b11);
        load(2'b00);
        idle(40);
        load(2'b01);
        load(2'b00);
        idle(10);
        load(2'b11);
        load(2'b11);
        load(2'b01);
        idle(40);

        // load during the overlap, one per kind
        load(2'b00);
        load(2'b00);
        idle(40);
        load(2'b10);
        load(2'b11);
        idle(40);
        load(2'b01);
        load(2'b00);
        idle(40);

        // reset during a change
        load(2'b10);
        @(posedge clk);
        #10;
        rst_n = 1'b0;
        #1;
        check("reset in the overlap cycle");
        idle(2);
        expect_wait_after_reset("start-up after reset in the overlap");
        load(2'b00);
        idle(10);
        assert_reset(12.0);
        idle(1);
        expect_wait_after_reset("start-up after reset in the wait");

        // loads in the synchroniser and during the start-up wait
        assert_reset(3.0);
        gain_code = 2'b10;
        gain_load = 1'b1;
        release_reset(5.0);
        @(negedge clk);
        idle(3);
        check("loads in the synchroniser ignored", sel === 3'b010);
        load(2'b00);
        wait_valid(rise_edge);
        check("change early in the start-up keeps its wait", rise_edge == release_edge + 259);
        assert_reset(8.0);
        release_reset(8.0);
        idle(249);
        load(2'b10);
        load_edge = edge_number + 1;
        wait_valid(rise_edge);
        check("change late in the start-up waits 32 edges", rise_edge == load_edge + 32);
        idle(5);
    endtask

    task automatic random_run();
        int phase_load_odds;
        int draw;
        int pulse_left = 0;
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            if (cycle % 500 == 0)
                case ($unsigned($random(seed)) % 3)
                    0: phase_load_odds = 2;
                    1: phase_load_odds = 10;
                    default: phase_load_odds = 50;
                endcase
            draw = $unsigned($random(seed)) % 1000;
            if (draw < 2) begin
                assert_reset(1.0 + $unsigned($random(seed)) % 20);
                idle($unsigned($random(seed)) % 4);
                release_reset(1.0 + $unsigned($random(seed)) % 20);
            end else begin
                @(negedge clk);
                gain_code = $random(seed);
                gain_load = $unsigned($random(seed)) % 100 < phase_load_odds;

                // enable toggled, or pulsed for one or two cycles
                draw = $unsigned($random(seed)) % 1000;
                if (pulse_left > 0) begin
                    pulse_left--;
                    draw = pulse_left == 0 ? 0 : 1000;
                end else if (draw < 2) begin
                    pulse_left = 1 + draw;
                end
                if (draw < 4) begin
                    #(1.0 + $unsigned($random(seed)) % 20);
                    enable = !enable;
                end
            end
        end
        enable = 1'b1;
        idle(300);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        directed();
        power_down_cases();
        random_run();
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
