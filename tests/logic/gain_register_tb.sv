// Gain register testbench
`timescale 1ns/1ps

module gain_register_tb;

    // 80 MHz clock, inputs a quarter period after the rising edge
    localparam real PERIOD = 12.5;
    localparam real DRIVE_DELAY = 3.125;
    localparam real READ_DELAY = 1.0;

    // Assert rst_n between edges, release it 0.5 ns either side of a rising edge
    localparam real ASSERT_DELAY = 2.0;
    localparam real RELEASE_MARGIN = 0.5;

    // The outputs follow the code from the third rising edge after the
    // release, two edges for the synchroniser and one for the output register.
    localparam int RELEASE_EDGES = 3;

    // Abandon a hung run without its final line
    localparam int EDGE_LIMIT = 5000;

    // Reset outputs (code 0)
    localparam logic [7:0] CODE0 = {4'b1000, 3'b000, 1'b0};

    // Nominal block gains in dB (gainstep architecture, Gain plan)
    localparam real LADDER_TAP1_DB = -6.02;
    localparam real LADDER_TAP2_DB = -12.04;
    localparam real LADDER_TAP3_DB = -18.06;
    localparam real STAGE1_LEVEL0_DB = 10.75;
    localparam real STAGE1_LEVEL1_DB = 11.50;
    localparam real STAGE1_LEVEL2_DB = 12.25;
    localparam real STAGE1_LEVEL3_DB = 13.00;
    localparam real STAGE2_LOW_DB = -1.55;
    localparam real STAGE2_HIGH_DB = 1.45;
    localparam real BUFFER_DB = -0.45;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [4:0] code = 5'd0;
    logic [3:0] tap;
    logic [2:0] fine1;
    logic       fine2;

    // tap[3] first, fine2 last
    wire [7:0] outputs = {tap, fine1, fine2};

    gain_register dut (
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code),
        .tap   (tap),
        .fine1 (fine1),
        .fine2 (fine2)
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;

    // Count and report a failed check
    task automatic fail(input string what);
        failures++;
        $display("FAIL %0.3f ns: %s", $realtime, what);
    endtask

    function automatic string bit_name(input int index);
        if (index >= 4)
            return $sformatf("tap[%0d]", index - 4);
        else if (index >= 1)
            return $sformatf("fine1[%0d]", index - 1);
        else
            return "fine2";
    endfunction

    // Expected outputs of a code
    function automatic logic [7:0] expected_outputs(input logic [4:0] value);
        logic [3:0] tap_value;
        logic [2:0] fine1_value;
        tap_value = 4'b1000 >> value[4:3];
        fine1_value = ~(3'b111 << value[1:0]);
        return {tap_value, fine1_value, value[2]};
    endfunction

    // One-hot tap, thermometer fine1
    function automatic bit pattern_valid(input logic [7:0] value);
        bit tap_valid;
        bit fine1_valid;
        tap_valid = value[7:4] === 4'b0001 || value[7:4] === 4'b0010
            || value[7:4] === 4'b0100 || value[7:4] === 4'b1000;
        fine1_valid = value[3:1] === 3'b000 || value[3:1] === 3'b001
            || value[3:1] === 3'b011 || value[3:1] === 3'b111;
        return tap_valid && fine1_valid && (value[0] === 1'b0 || value[0] === 1'b1);
    endfunction

    // Nominal gain of a valid pattern
    function automatic real gain_db(input logic [7:0] value);
        real gain;
        gain = BUFFER_DB;
        case (value[7:4])
            4'b0001: gain = gain;
            4'b0010: gain = gain + LADDER_TAP1_DB;
            4'b0100: gain = gain + LADDER_TAP2_DB;
            default: gain = gain + LADDER_TAP3_DB;
        endcase
        case (value[3:1])
            3'b000:  gain = gain + STAGE1_LEVEL0_DB;
            3'b001:  gain = gain + STAGE1_LEVEL1_DB;
            3'b011:  gain = gain + STAGE1_LEVEL2_DB;
            default: gain = gain + STAGE1_LEVEL3_DB;
        endcase
        gain = gain + (value[0] ? STAGE2_HIGH_DB : STAGE2_LOW_DB);
        return gain;
    endfunction

    // First rising edge after a time
    function automatic real next_edge(input real after);
        int index;
        index = $rtoi($floor(after / PERIOD - 0.5)) + 1;
        return (index + 0.5) * PERIOD;
    endfunction

    // Event times
    real last_rise = -1.0;
    real last_reset = -1.0;
    real last_release = -1.0;
    real bit_changed [0:7];
    real first_event_after_release = -1.0;
    logic [7:0] outputs_before = 8'bx;
    int edges = 0;

    always @(posedge clk) begin
        last_rise = $realtime;
        edges++;
        if (edges > EDGE_LIMIT) begin
            $display("gain_register_tb: abandoned after %0d rising edges", EDGE_LIMIT);
            $finish(0);
        end
    end

    always @(negedge rst_n)
        last_reset = $realtime;

    always @(posedge rst_n) begin
        last_release = $realtime;
        first_event_after_release = -1.0;
    end

    // Flag output events away from rising edges and reset assertions
    always @(outputs) begin
        if ($realtime != last_rise && $realtime != last_reset)
            fail($sformatf("outputs changed to %b away from a rising clock edge", outputs));
        for (int index = 0; index < 8; index++)
            if (outputs[index] !== outputs_before[index]) begin
                if (bit_changed[index] == $realtime)
                    fail($sformatf("%s changed twice at one time", bit_name(index)));
                bit_changed[index] = $realtime;
            end
        if (last_release >= 0.0 && first_event_after_release < 0.0 && $realtime > last_release)
            first_event_after_release = $realtime;
        outputs_before = outputs;
    end

    // Reference model
    logic [7:0] model = 8'bx;
    logic [7:0] model_before = 8'bx;
    logic [4:0] model_code = 5'd0;
    logic [4:0] model_code_before = 5'd0;
    bit following = 1'b0;
    bit following_before = 1'b0;
    int edges_after_release = 0;

    always @(negedge rst_n) begin
        edges_after_release = 0;
        following = 1'b0;
        model = CODE0;
    end

    always @(posedge clk) begin
        model_before = model;
        model_code_before = model_code;
        following_before = following;
        if (rst_n === 1'b1 && edges_after_release < RELEASE_EDGES)
            edges_after_release++;
        following = rst_n === 1'b1 && edges_after_release >= RELEASE_EDGES;
        model_code = code;
        model = following ? expected_outputs(code) : CODE0;
    end

    // Code pairs seen at the outputs
    bit covered [0:31][0:31];
    int edges_checked = 0;

    // Check the outputs after a rising edge
    task automatic check_edge;
        edges_checked++;
        if (outputs !== model)
            fail($sformatf("outputs %b after the edge at %0.3f ns, expected %b", outputs, last_rise, model));
        if (!pattern_valid(outputs))
            fail($sformatf("outputs %b are not a one-hot tap and a thermometer fine1", outputs));
        for (int index = 0; index < 8; index++) begin
            if (model[index] !== model_before[index] && bit_changed[index] != last_rise)
                fail($sformatf("%s did not change on the edge at %0.3f ns", bit_name(index), last_rise));
            if (model[index] === model_before[index] && bit_changed[index] == last_rise)
                fail($sformatf("%s changed on the edge at %0.3f ns, expected to hold", bit_name(index), last_rise));
        end
        if (following && following_before)
            covered[model_code_before][model_code] = 1'b1;
    endtask

    // Drive a code and check the next edge
    task automatic step(input logic [4:0] value);
        code = value;
        @(posedge clk);
        #(READ_DELAY);
        check_edge();
        #(DRIVE_DELAY - READ_DELAY);
    endtask

    // Drive a code and change rst_n within the cycle
    task automatic step_reset(input logic [4:0] value, input logic level, input real delay);
        logic [7:0] held;
        code = value;
        fork
            begin
                #(delay);
                held = outputs;
                rst_n = level;
                if (!level) begin
                    #0.5;
                    if (outputs !== CODE0)
                        fail($sformatf("outputs %b after the reset assertion at %0.3f ns, expected %b",
                                       outputs, last_reset, CODE0));
                    for (int index = 0; index < 8; index++)
                        if (held[index] !== CODE0[index] && bit_changed[index] != last_reset)
                            fail($sformatf("%s did not change at the reset assertion at %0.3f ns",
                                           bit_name(index), last_reset));
                end
            end
            begin
                @(posedge clk);
                #(READ_DELAY);
                check_edge();
                #(DRIVE_DELAY - READ_DELAY);
            end
        join
    endtask

    // Check the edge where the outputs leave code 0
    task automatic check_release(input string side);
        real expected;
        expected = next_edge(last_release) + (RELEASE_EDGES - 1) * PERIOD;
        if (first_event_after_release < 0.0)
            fail($sformatf("outputs never left code 0 after the release %s an edge at %0.3f ns", side, last_release));
        else if (first_event_after_release != expected)
            fail($sformatf("outputs left code 0 at %0.3f ns after the release %s an edge at %0.3f ns, expected %0.3f ns",
                           first_event_after_release, side, last_release, expected));
        $display("gain_register_tb: reset released %s a rising edge at %0.3f ns, outputs left code 0 at %0.3f ns",
                 side, last_release, first_event_after_release);
    endtask

    // Assert reset mid-run and release it
    // held_edges is the number of edges after the release cycle that still hold
    // code 0. Each code after the release differs from code 0 in every field
    // and from the code before it, so that an early or a late edge shows.
    task automatic reset_run(input real release_delay, input int held_edges, input string side);
        logic [4:0] held_codes [0:2];
        held_codes[0] = 5'd14;
        held_codes[1] = 5'd21;
        held_codes[2] = 5'd30;
        step(5'd31);
        step_reset(5'd14, 1'b0, ASSERT_DELAY);
        step(5'd22);
        step(5'd13);
        step_reset(5'd22, 1'b1, release_delay);
        for (int index = 0; index < held_edges; index++)
            step(held_codes[index]);
        step(5'd29);
        step(5'd13);
        step(5'd22);
        check_release(side);
    endtask

    real gain [0:31];
    bit valid [0:31];
    real step_min;
    real step_max;
    int uncovered;

    initial begin
        for (int index = 0; index < 8; index++)
            bit_changed[index] = -1.0;
        for (int from = 0; from < 32; from++)
            for (int to = 0; to < 32; to++)
                covered[from][to] = 1'b0;

        // Apply the power-on reset
        #1.0;
        rst_n = 1'b0;
        @(posedge clk);
        #(READ_DELAY);
        check_edge();
        #(DRIVE_DELAY - READ_DELAY);
        step(5'd9);
        step_reset(5'd0, 1'b1, PERIOD - DRIVE_DELAY - RELEASE_MARGIN);
        repeat (RELEASE_EDGES) step(5'd0);
        $display("gain_register_tb: power-on reset released at %0.3f ns", last_release);

        // Sweep every code and check the gain steps
        // A step from or to a pattern without a gain counts as a failed step.
        step_min = 1.0e9;
        step_max = -1.0e9;
        for (int value = 0; value < 32; value++) begin
            step(value[4:0]);
            valid[value] = pattern_valid(outputs);
            if (valid[value])
                gain[value] = gain_db(outputs);
            if (value > 0) begin
                if (!valid[value - 1] || !valid[value])
                    fail($sformatf("no gain for the step from code %0d to code %0d, outputs %b",
                                   value - 1, value, outputs));
                else if (gain[value] <= gain[value - 1])
                    fail($sformatf("gain %0.2f dB at code %0d, not above %0.2f dB at code %0d",
                                   gain[value], value, gain[value - 1], value - 1));
                if (valid[value - 1] && valid[value]) begin
                    if (gain[value] - gain[value - 1] < step_min)
                        step_min = gain[value] - gain[value - 1];
                    if (gain[value] - gain[value - 1] > step_max)
                        step_max = gain[value] - gain[value - 1];
                end
            end
        end
        if (valid[0] && valid[31])
            $display("gain_register_tb: every code checked, gain %0.2f to %0.2f dB, steps %0.3f to %0.3f dB, %0d failures so far",
                     gain[0], gain[31], step_min, step_max, failures);
        else
            $display("gain_register_tb: every code checked, %0d failures so far", failures);

        // Run every ordered pair of codes
        for (int from = 0; from < 32; from++) begin
            for (int to = 0; to < 32; to++) begin
                step(from[4:0]);
                step(to[4:0]);
            end
            if (from % 8 == 7)
                $display("gain_register_tb: transitions from codes 0 to %0d checked, %0d failures so far", from, failures);
        end

        // Count the pairs never reached
        uncovered = 0;
        for (int from = 0; from < 32; from++)
            for (int to = 0; to < 32; to++)
                if (!covered[from][to]) begin
                    uncovered++;
                    fail($sformatf("transition from code %0d to code %0d never reached the outputs", from, to));
                end
        $display("gain_register_tb: %0d of 1024 ordered code pairs reached the outputs", 1024 - uncovered);

        // Release reset before and after an edge
        reset_run(PERIOD - DRIVE_DELAY - RELEASE_MARGIN, RELEASE_EDGES - 2, "before");
        reset_run(PERIOD - DRIVE_DELAY + RELEASE_MARGIN, RELEASE_EDGES - 1, "after");

        // Report the count
        $display("gain_register_tb: %0d rising edges checked", edges_checked);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
