`timescale 1ns / 1ps

module natsym_wake_reset_tb;

    localparam realtime HALF_PERIOD = 15258.789;
    localparam realtime SETTLE      = 0.001;
    localparam int      ROUNDS      = 24;
    localparam int      LISTED      = 10;

    logic clk;
    logic rst_n;
    logic enable;
    logic bias_good;
    wire  bias_en;
    wire  short;
    wire  ready;
    wire  chop;

    natsym_wake dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .enable    (enable),
        .bias_good (bias_good),
        .bias_en   (bias_en),
        .short     (short),
        .ready     (ready),
        .chop      (chop)
    );

    integer seed = 20240611;
    bit     sampling = 1'b0;
    int     samples = 0;
    int     unknown_outputs = 0;

    // one sample counts each output that is X or Z
    task automatic count_output(string name, logic value);
        if (value !== 1'b0 && value !== 1'b1) begin
            unknown_outputs++;
            if (unknown_outputs <= LISTED)
                $display("unknown %s = %b at %0.3f ns", name, value, $realtime);
        end
    endtask

    task automatic sample();
        samples++;
        count_output("bias_en", bias_en);
        count_output("short", short);
        count_output("ready", ready);
        count_output("chop", chop);
    endtask

    // outputs are sampled 1 ps after they move, because at time zero the order in
    // which the simulator first evaluates the gates shows unknowns that no
    // settled state holds
    always @(bias_en or short or ready or chop) begin
        #(SETTLE);
        if (sampling) sample();
    end

    // random levels and times
    function automatic logic any_level();
        case ($unsigned($random(seed)) % 4)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    function automatic logic known_level();
        return $unsigned($random(seed)) % 2;
    endfunction

    function automatic realtime any_time(realtime longest);
        return 1.0 + ($unsigned($random(seed)) % 1000) * longest / 1000.0;
    endfunction

    task automatic settle_and_sample(realtime step);
        #(SETTLE);
        if (sampling) sample();
        #(step);
    endtask

    // every input but rst_n at any level, the clock toggling or stopped
    task automatic junk_inputs(int steps, bit with_reset);
        repeat (steps) begin
            case ($unsigned($random(seed)) % 4)
                0: clk = any_level();
                1: clk = ~clk;
                2: clk = clk;
                default: clk = known_level();
            endcase
            enable    = any_level();
            bias_good = any_level();
            if (with_reset) rst_n = any_level();
            settle_and_sample(any_time(20_000.0));
        end
    endtask

    // clean clock and known inputs that change at random edges
    task automatic known_inputs(int periods);
        repeat (periods) begin
            if ($unsigned($random(seed)) % 3 == 0) enable = known_level();
            if ($unsigned($random(seed)) % 3 == 0) bias_good = known_level();
            clk = 1'b1;
            settle_and_sample(HALF_PERIOD - SETTLE);
            clk = 1'b0;
            settle_and_sample(HALF_PERIOD - SETTLE);
        end
    endtask

    int round;

    initial begin
        // reset from power-on, with every other input unknown and no clock
        rst_n     = 1'b0;
        sampling  = 1'b1;
        clk       = 1'bx;
        enable    = 1'bx;
        bias_good = 1'bx;
        settle_and_sample(10_000.0);
        clk       = 1'bz;
        enable    = 1'bz;
        bias_good = 1'bz;
        settle_and_sample(10_000.0);
        junk_inputs(40, 1'b0);

        for (round = 0; round < ROUNDS; round++) begin
            // anything before reset, outputs not judged
            sampling = 1'b0;
            junk_inputs(30, 1'b1);

            // reset asserted while the inputs keep moving
            rst_n    = 1'b0;
            sampling = 1'b1;
            settle_and_sample(any_time(5_000.0));
            junk_inputs(40, 1'b0);

            // released with known inputs
            clk       = known_level();
            enable    = known_level();
            bias_good = known_level();
            settle_and_sample(any_time(HALF_PERIOD));
            rst_n = 1'b1;
            settle_and_sample(any_time(HALF_PERIOD));
            known_inputs(30);
        end

        sampling = 1'b0;
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("samples = %0d", samples);
        $display("finished natsym_wake_reset_tb");
        $finish(0);
    end

endmodule
