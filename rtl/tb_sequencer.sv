`timescale 1ns/10ps

module tb_sequencer;

    localparam realtime PERIOD = 10.0;
    localparam realtime HIGH = 5.0;
    localparam realtime SETTLE = 0.05;
    localparam int RANDOM_PERIODS = 20000;
    localparam int SEED = 20240;
    localparam int PRINT_LIMIT = 40;

    // {ready, wl_en, clamp, iso, weak_on, main_on, discharge} from the sleep and wake table
    localparam logic [6:0] AWAKE    = 7'b1100110;
    localparam logic [6:0] ENTERING = 7'b0100110;
    localparam logic [6:0] CLAMPED  = 7'b0010110;
    localparam logic [6:0] ASLEEP   = 7'b0011001;
    localparam logic [6:0] RELEASED = 7'b0011100;
    localparam logic [6:0] WAKING   = 7'b0011110;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic rst_n;
    logic access = 1'b0;
    logic ready, wl_en, clamp, iso, weak_on, main_on, discharge;
    logic [6:0] expected;
    wire [6:0] outputs = {ready, wl_en, clamp, iso, weak_on, main_on, discharge};
    string names[7] = '{"discharge", "main_on", "weak_on", "iso", "clamp", "wl_en", "ready"};

    wake_sequencer dut (
        .clk, .pd, .rst_n, .ready, .wl_en, .clamp, .iso, .weak_on, .main_on, .discharge
    );

    wake_sequencer_model model (
        .clk, .pd, .rst_n,
        .ready(expected[6]), .wl_en(expected[5]), .clamp(expected[4]), .iso(expected[3]),
        .weak_on(expected[2]), .main_on(expected[1]), .discharge(expected[0])
    );

    string scenario = "power-up reset";
    int checks = 0;
    int failures = 0;
    logic armed = 1'b0;
    integer seed = SEED;

    function automatic void fail(input string message);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("FAIL [%s] at %0.2f ns: %s", scenario, $realtime, message);
    endfunction

    // accesses
    // An access is taken at a rise only when READY was high before it, as the
    // input registers do. From then until the next rise it needs its wordline
    // enable, no clamp, no isolation and both headers.
    logic ready_at_edge = 1'b0;
    logic in_flight = 1'b0;
    int accepted = 0;
    int refused = 0;

    // comparison with the model
    function automatic void check(input string label);
        checks++;
        if (outputs !== expected)
            fail($sformatf("%s, outputs %b against model %b", label, outputs, expected));
        if (in_flight && outputs[5:0] !== 6'b100110)
            fail($sformatf("%s, access in flight with outputs %b", label, outputs));
        if (wl_en !== 1'b0 && ready !== 1'b1 && ready_at_edge !== 1'b1)
            fail($sformatf("%s, wordline enable high while READY was low at the last rise", label));
    endfunction

    function automatic void expect_state(input string label, input logic [6:0] want);
        checks++;
        if (outputs !== want)
            fail($sformatf("%s, outputs %b where the table gives %b", label, outputs, want));
    endfunction

    // break before make
    always @(weak_on or main_on or discharge)
        if (armed && discharge !== 1'b0 && (weak_on !== 1'b0 || main_on !== 1'b0))
            fail($sformatf("discharge %b with weak header %b and main header %b", discharge, weak_on, main_on));

    // headers turned off, for the pulse cases
    int header_offs = 0;
    always @(negedge main_on) header_offs++;
    always @(negedge weak_on) header_offs++;

    // output toggles, glitches included
    int dut_toggles[7];
    int model_toggles[7];
    for (genvar i = 0; i < 7; i++) begin : toggles
        always @(outputs[i]) if (armed) dut_toggles[i]++;
        always @(expected[i]) if (armed) model_toggles[i]++;
    end

    // table edges taken, for the coverage of the random run
    int entries = 0;
    int aborts = 0;
    int sleeps = 0;
    int first_edges = 0;
    int second_edges = 0;
    int pd_high_at_e2 = 0;
    int moves_asleep = 0;

    function automatic void note_edge(input logic [6:0] previous, input logic [6:0] following, input logic pd_sampled);
        if (previous == AWAKE && following == ENTERING) entries++;
        if ((previous == ENTERING || previous == CLAMPED) && following == AWAKE) aborts++;
        if (previous == CLAMPED && following == ASLEEP) sleeps++;
        if (previous == RELEASED && following == WAKING) first_edges++;
        if (previous == WAKING && following == AWAKE) begin
            second_edges++;
            if (pd_sampled) pd_high_at_e2++;
        end
    endfunction

    // stimulus
    realtime rise_time = 0.0;

    task automatic rise();
        logic [6:0] previous;
        logic pd_sampled;
        check("before the rise");
        previous = expected;
        pd_sampled = pd;
        ready_at_edge = ready;
        in_flight = access && ready === 1'b1;
        if (access && ready === 1'b1) accepted++;
        if (access && ready !== 1'b1) refused++;
        clk = 1'b1;
        rise_time = $realtime;
        #SETTLE check("after the rise");
        note_edge(previous, expected, pd_sampled);
    endtask

    task automatic fall();
        check("before the fall");
        clk = 1'b0;
        #SETTLE check("after the fall");
    endtask

    task automatic wait_until(input realtime offset);
        if (rise_time + offset > $realtime) #(rise_time + offset - $realtime);
    endtask

    task automatic drive_pd(input logic value);
        check("before pd moves");
        if (expected == ASLEEP || expected == RELEASED) moves_asleep++;
        pd = value;
        #SETTLE check(value ? "after pd rises" : "after pd falls");
    endtask

    task automatic drive_reset(input logic value);
        check("before rst_n moves");
        rst_n = value;
        if (!value) begin
            in_flight = 1'b0;
            ready_at_edge = 1'b0;
        end
        #SETTLE check(value ? "after rst_n rises" : "after rst_n falls");
    endtask

    // One clock period from its rise, with up to two pd moves at the given
    // offsets after the rise. An offset of zero means no move.
    task automatic period_moving(input realtime first_at, input logic first_value,
                                 input realtime second_at, input logic second_value);
        logic fallen;
        fallen = 1'b0;
        rise();
        if (first_at > 0.0) begin
            if (first_at >= HIGH) begin
                wait_until(HIGH);
                fall();
                fallen = 1'b1;
            end
            wait_until(first_at);
            drive_pd(first_value);
        end
        if (second_at > 0.0) begin
            if (!fallen && second_at >= HIGH) begin
                wait_until(HIGH);
                fall();
                fallen = 1'b1;
            end
            wait_until(second_at);
            drive_pd(second_value);
        end
        if (!fallen) begin
            wait_until(HIGH);
            fall();
        end
        wait_until(PERIOD);
    endtask

    task automatic period_pd(input realtime offset, input logic value);
        period_moving(offset, value, 0.0, 1'b0);
    endtask

    task automatic period();
        period_moving(0.0, 1'b0, 0.0, 1'b0);
    endtask

    task automatic period_reset(input realtime offset, input logic value);
        rise();
        wait_until(offset < HIGH ? offset : HIGH);
        if (offset < HIGH) drive_reset(value);
        wait_until(HIGH);
        fall();
        if (offset >= HIGH) begin
            wait_until(offset);
            drive_reset(value);
        end
        wait_until(PERIOD);
    endtask

    // directed helpers
    task automatic enter_sleep();
        period_pd(2.0, 1'b1);
        period();
        expect_state("N", ENTERING);
        period();
        expect_state("N+1", CLAMPED);
        period();
        expect_state("N+2", ASLEEP);
    endtask

    task automatic wake_up();
        period_pd(2.0, 1'b0);
        expect_state("pd released asleep", RELEASED);
        period();
        expect_state("E1", WAKING);
        period();
        expect_state("E2", AWAKE);
    endtask

    // random run
    function automatic int draw(input int range);
        draw = $unsigned($random(seed)) % range;
    endfunction

    // offsets on a 0.1 ns grid, clear of both clock edges
    function automatic realtime draw_offset();
        realtime offset;
        offset = 0.2 + 0.1 * draw(94);
        if (offset > 4.85) offset = offset + 0.3;
        draw_offset = offset;
    endfunction

    task automatic random_run(input int count);
        int choice, moves, chunks;
        realtime first, second, swap, stop;
        logic stop_high;
        for (int i = 0; i < count; i++) begin
            access = draw(2);
            choice = draw(1000);
            if (choice < 4) begin
                period_reset(draw_offset(), 1'b0);
                repeat (draw(3)) period();
                period_reset(draw_offset(), 1'b1);
            end else if (choice < 20) begin
                stop = PERIOD * (1 + draw(20));
                stop_high = draw(2);
                moves = draw(3);
                chunks = moves + 1;
                rise();
                if (!stop_high) begin
                    wait_until(HIGH);
                    fall();
                end
                repeat (moves) begin
                    #(stop / chunks);
                    drive_pd(!pd);
                end
                #(stop / chunks);
                if (stop_high) begin
                    fall();
                    #(HIGH);
                end
            end else begin
                choice = draw(100);
                if (choice < 25) begin
                    period_pd(draw_offset(), !pd);
                end else if (choice < 31) begin
                    first = draw_offset();
                    second = draw_offset();
                    if (second < first) begin
                        swap = first;
                        first = second;
                        second = swap;
                    end
                    if (second - first < 0.15) period_pd(first, !pd);
                    else period_moving(first, !pd, second, pd);
                end else begin
                    period();
                end
            end
        end
    endtask

    initial begin
        int offs, entries_before, aborts_before, sleeps_before, first_before, second_before;
        int pd_high_before, moves_before;

        // R5: power-up under reset, clock stopped
        // rst_n starts unknown, and its step to 0 is the falling edge that
        // the model's always_ff and the RTL flops need
        rst_n = 1'b0;
        #1 check("under reset");
        expect_state("under reset", ASLEEP);
        armed = 1'b1;
        #2 drive_reset(1'b1);
        expect_state("reset released", ASLEEP);
        #7;
        period();
        period();
        expect_state("asleep after reset", ASLEEP);

        scenario = "wake after reset";
        wake_up();
        period();
        expect_state("E3", AWAKE);

        scenario = "sleep and wake";
        enter_sleep();
        period();
        expect_state("asleep", ASLEEP);
        wake_up();

        // DR3: the access sampled at N completes, enables drop at N+1,
        // isolation, headers and discharge at N+2
        scenario = "DR3 access sampled with PD";
        access = 1'b1;
        period_pd(2.0, 1'b1);
        period();
        if (in_flight !== 1'b1) fail("the access sampled with PD at N was refused");
        expect_state("N", ENTERING);
        offs = refused;
        period();
        expect_state("N+1", CLAMPED);
        period();
        expect_state("N+2", ASLEEP);

        // R2: the sequencer holds the enables low until E2, and READY refuses
        // the accesses in between
        scenario = "R2 accesses held while READY is low";
        period();
        period_pd(2.0, 1'b0);
        period();
        expect_state("E1", WAKING);
        period();
        expect_state("E2", AWAKE);
        if (refused - offs != 6) fail($sformatf("%0d accesses refused from N+1 to E2, 6 expected", refused - offs));
        period();
        if (in_flight !== 1'b1) fail("the access at E3 was refused");
        access = 1'b0;
        period();

        // DR9: once PD falls no header turns off, READY returns within two edges
        scenario = "DR9 one-cycle PD pulse";
        offs = header_offs;
        period_pd(2.0, 1'b1);
        period_pd(2.0, 1'b0);
        expect_state("N", ENTERING);
        period();
        expect_state("N+1 with pd low", AWAKE);
        period();
        if (header_offs != offs) fail("a header turned off");

        scenario = "DR9 two-cycle PD pulse";
        offs = header_offs;
        period_pd(2.0, 1'b1);
        period();
        expect_state("N", ENTERING);
        period_pd(2.0, 1'b0);
        expect_state("N+1", CLAMPED);
        period();
        expect_state("N+2 with pd low", AWAKE);
        period();
        if (header_offs != offs) fail("a header turned off");

        // PD released close to the edges of the entry
        scenario = "PD released 0.2 ns before N+1";
        offs = header_offs;
        period_pd(2.0, 1'b1);
        period_pd(9.8, 1'b0);
        expect_state("N", ENTERING);
        period();
        expect_state("N+1 with pd low", AWAKE);
        if (header_offs != offs) fail("a header turned off");

        scenario = "PD released 0.2 ns after N+1";
        offs = header_offs;
        period_pd(2.0, 1'b1);
        period();
        period_pd(0.2, 1'b0);
        expect_state("N+1", CLAMPED);
        period();
        expect_state("N+2 with pd low", AWAKE);
        if (header_offs != offs) fail("a header turned off");

        scenario = "PD released 0.2 ns before N+2";
        offs = header_offs;
        period_pd(2.0, 1'b1);
        period();
        period_pd(9.8, 1'b0);
        expect_state("N+1", CLAMPED);
        period();
        expect_state("N+2 with pd low", AWAKE);
        if (header_offs != offs) fail("a header turned off");

        scenario = "PD released 0.2 ns after N+2";
        period_pd(2.0, 1'b1);
        period();
        period();
        period_pd(0.2, 1'b0);
        expect_state("N+2, then pd low", RELEASED);
        period();
        expect_state("E1", WAKING);
        period();
        expect_state("E2", AWAKE);

        // R1: PD released late and early in the cycle
        scenario = "R1 PD released 1 ns before an edge";
        enter_sleep();
        period_pd(9.0, 1'b0);
        expect_state("pd released", RELEASED);
        period();
        expect_state("E1", WAKING);
        period();
        expect_state("E2", AWAKE);

        scenario = "PD released 0.2 ns before an edge";
        enter_sleep();
        period_pd(9.8, 1'b0);
        period();
        expect_state("E1", WAKING);
        period();
        expect_state("E2", AWAKE);

        scenario = "PD released 0.2 ns after an edge";
        enter_sleep();
        period_pd(0.2, 1'b0);
        expect_state("pd released", RELEASED);
        period();
        expect_state("E1", WAKING);
        period();
        expect_state("E2", AWAKE);

        scenario = "PD low asleep with no edge sampling it";
        enter_sleep();
        period_moving(3.0, 1'b0, 6.0, 1'b1);
        expect_state("pd back high", ASLEEP);
        period_moving(9.6, 1'b0, 9.8, 1'b1);
        period();
        expect_state("next edge", ASLEEP);

        // R3: once E1 is taken the wake runs to READY, PD is sampled after E2
        scenario = "R3 PD rising 3 ns after E1";
        period_pd(2.0, 1'b0);
        period_pd(3.0, 1'b1);
        expect_state("E1, then pd high", WAKING);
        period();
        expect_state("E2 with pd high", AWAKE);
        period();
        expect_state("N", ENTERING);
        period();
        expect_state("N+1", CLAMPED);
        period();
        expect_state("N+2", ASLEEP);

        scenario = "R3 PD rising 0.2 ns after E1";
        period_pd(2.0, 1'b0);
        period_pd(0.2, 1'b1);
        expect_state("E1, then pd high", WAKING);
        period();
        expect_state("E2 with pd high", AWAKE);
        period();
        expect_state("N", ENTERING);
        period_pd(2.0, 1'b0);
        expect_state("N+1", CLAMPED);
        period();
        expect_state("N+2 with pd low", AWAKE);

        scenario = "R3 PD rising 0.2 ns before E2";
        enter_sleep();
        period_pd(2.0, 1'b0);
        period_pd(9.8, 1'b1);
        expect_state("E1, then pd high", WAKING);
        period_pd(2.0, 1'b0);
        expect_state("E2 with pd high", AWAKE);
        period();
        expect_state("after E2", AWAKE);

        scenario = "R3 PD pulse between E1 and E2";
        enter_sleep();
        period_pd(2.0, 1'b0);
        period_moving(2.0, 1'b1, 7.0, 1'b0);
        expect_state("E1, pd pulse", WAKING);
        period();
        expect_state("E2", AWAKE);
        period();
        expect_state("after E2", AWAKE);

        // DR10: two rises after READY falls, then the clock stops
        scenario = "DR10 clock stopped high after N+2";
        period_pd(2.0, 1'b1);
        period();
        period();
        rise();
        #300 expect_state("clock stopped high", ASLEEP);
        fall();
        #200 expect_state("clock stopped low", ASLEEP);
        drive_pd(1'b0);
        expect_state("pd released, clock stopped", RELEASED);
        #100;
        period();
        expect_state("E1", WAKING);
        period();
        expect_state("E2", AWAKE);

        scenario = "DR10 clock stopped low after N+2";
        period_pd(2.0, 1'b1);
        period();
        period();
        period();
        #500 expect_state("clock stopped low", ASLEEP);
        drive_pd(1'b0);
        #100 drive_pd(1'b1);
        #100 expect_state("pd pulse, clock stopped", ASLEEP);
        wake_up();

        // a clock that stops too early leaves the headers on until it runs again
        scenario = "clock stopped high after N";
        period_pd(2.0, 1'b1);
        rise();
        #100 expect_state("clock stopped after N", ENTERING);
        drive_pd(1'b0);
        #100 drive_pd(1'b1);
        #100 expect_state("pd pulse, clock stopped", ENTERING);
        fall();
        #5;
        period();
        expect_state("N+1", CLAMPED);
        #300 expect_state("clock stopped after N+1", CLAMPED);
        drive_pd(1'b0);
        #100 drive_pd(1'b1);
        #100 expect_state("pd pulse, clock stopped", CLAMPED);
        period();
        expect_state("N+2", ASLEEP);
        wake_up();

        scenario = "clock stopped after N, PD released";
        period_pd(2.0, 1'b1);
        period();
        expect_state("N", ENTERING);
        #200 drive_pd(1'b0);
        #200 expect_state("pd released, clock stopped", ENTERING);
        period();
        expect_state("next edge", AWAKE);

        scenario = "clock stopped awake";
        offs = header_offs;
        #100 drive_pd(1'b1);
        #100 drive_pd(1'b0);
        #100 expect_state("pd pulse, clock stopped", AWAKE);
        period();
        expect_state("next edge", AWAKE);
        if (header_offs != offs) fail("a header turned off");

        // R5: reset in operation, clock running
        scenario = "R5 reset awake, pd low";
        access = 1'b1;
        period_reset(3.0, 1'b0);
        expect_state("under reset", RELEASED);
        period();
        period();
        expect_state("under reset, clock running", RELEASED);
        period_reset(7.0, 1'b1);
        expect_state("reset released", RELEASED);
        period();
        expect_state("E1", WAKING);
        period();
        expect_state("E2", AWAKE);
        access = 1'b0;

        scenario = "R5 reset at N+1, pd high";
        period_pd(2.0, 1'b1);
        period();
        period_reset(3.0, 1'b0);
        expect_state("under reset", ASLEEP);
        period();
        period_reset(3.0, 1'b1);
        period();
        expect_state("reset released", ASLEEP);

        scenario = "R5 reset between E1 and E2";
        period_pd(2.0, 1'b0);
        period_reset(3.0, 1'b0);
        expect_state("under reset", RELEASED);
        period_reset(3.0, 1'b1);
        expect_state("edge under reset, then released", RELEASED);
        period();
        expect_state("E1", WAKING);
        period();
        expect_state("E2", AWAKE);

        // interlocks
        // In a zero-delay run the gates settle in an order that hides a
        // missing interlock input, so each input is held by force instead.
        // The model is not compared while a net is forced.
        scenario = "interlocks";
        enter_sleep();
        armed = 1'b0;
        force dut.weak_on = 1'b1;
        #1 checks++;
        if (discharge !== 1'b0) fail("discharge on with the weak header held on");
        release dut.weak_on;
        force dut.main_on = 1'b1;
        #1 checks++;
        if (discharge !== 1'b0) fail("discharge on with the main header held on");
        release dut.main_on;
        #1 pd = 1'b0;
        force dut.discharge = 1'b1;
        #1 checks++;
        if (weak_on !== 1'b0) fail("weak header on with the discharge held on");
        release dut.discharge;
        #1 pd = 1'b1;
        #1 expect_state("forces released", ASLEEP);
        armed = 1'b1;
        #5 wake_up();

        // fixed-seed random pd, clock stops and resets against the model
        scenario = "random";
        entries_before = entries;
        aborts_before = aborts;
        sleeps_before = sleeps;
        first_before = first_edges;
        second_before = second_edges;
        pd_high_before = pd_high_at_e2;
        moves_before = moves_asleep;
        random_run(RANDOM_PERIODS);
        access = 1'b0;
        $display("random run: %0d iterations from seed %0d, %0d entries, %0d returns before sleep, %0d sleeps, %0d wakes, %0d with pd high at E2, %0d pd moves asleep",
                 RANDOM_PERIODS, SEED, entries - entries_before, aborts - aborts_before, sleeps - sleeps_before,
                 second_edges - second_before, pd_high_at_e2 - pd_high_before, moves_asleep - moves_before);
        if (entries == entries_before || aborts == aborts_before || sleeps == sleeps_before ||
            first_edges == first_before || second_edges == second_before ||
            pd_high_at_e2 == pd_high_before || moves_asleep == moves_before)
            fail("the random run missed an edge of the table");

        scenario = "end";
        for (int i = 0; i < 7; i++) begin
            checks++;
            if (dut_toggles[i] != model_toggles[i])
                fail($sformatf("%s toggled %0d times against %0d in the model",
                               names[i], dut_toggles[i], model_toggles[i]));
        end
        $display("accesses: %0d taken, %0d refused", accepted, refused);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a bench that hangs never reaches its summary
    initial begin
        #5_000_000;
        $display("FAIL the bench did not finish within 5 ms of simulated time");
        $fatal(1);
    end

endmodule
