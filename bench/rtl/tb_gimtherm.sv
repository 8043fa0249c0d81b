// Sequencer and decimator testbench

`timescale 1ns / 1ps

module tb_gimtherm;

  localparam real    PERIOD = 1000.0;
  localparam integer FULL_SCALE = 8256;
  localparam integer CONVERT_CYCLES = 128;
  localparam integer READY_TIMEOUT = 64;
  // two synchroniser stages, then six counted Wake cycles
  localparam integer READY_TO_RUN = 8;
  localparam integer CASE_LIMIT = 400;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        continuous = 1'b0;
  logic        ready = 1'b0;
  logic [13:0] trip_code = 14'h3fff;
  logic [13:0] release_code = 14'h0;
  wire         bit_value;
  wire         enable, run, clk_analog, done, fault, overheat;
  wire  [13:0] result;

  integer failures = 0;
  integer checks = 0;
  integer edge_count = 0;
  integer conversions = 0;
  integer faults_seen = 0;

  // analog side stand-ins
  real    ready_delay = 700.0;
  logic   ready_dead = 1'b0;
  logic   latch_preset = 1'b0;
  logic   fresh_wake = 1'b0;
  logic   first_bit = 1'b0;

  // events of the latest conversion
  integer enable_edge = 0;
  integer ready_edge = 0;
  integer run_rise_edge = 0;
  integer run_fall_edge = 0;
  integer done_rise_edge = 0;
  integer fault_edge = 0;
  integer last_code = 0;
  real    clk_analog_rise = 0.0;

  always #(PERIOD / 2) clk = ~clk;

  gimtherm_logic dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .start        (start),
    .continuous   (continuous),
    .ready        (ready),
    .bit_in       (bit_value),
    .trip_code    (trip_code),
    .release_code (release_code),
    .enable       (enable),
    .run          (run),
    .clk_analog   (clk_analog),
    .result       (result),
    .done         (done),
    .fault        (fault),
    .overheat     (overheat)
  );

  modulator_model modulator (
    .clk     (clk_analog),
    .run     (run),
    .bit_out (bit_value)
  );

  task automatic check(input logic condition, input string message);
    checks = checks + 1;
    if (!condition) begin
      failures = failures + 1;
      $display("tb_gimtherm: FAIL at %0t: %s", $realtime, message);
    end
  endtask

  // count rising edges of clk
  always @(posedge clk) edge_count = edge_count + 1;

  // ready follows enable after the core's start-up
  always @(negedge enable) ready = 1'b0;
  always @(posedge enable) begin
    enable_edge = edge_count;
    fresh_wake = 1'b1;
    if (!ready_dead) begin
      #(ready_delay);
      if (enable && !ready_dead) begin
        ready = 1'b1;
        ready_edge = edge_count;
      end
    end
  end

  // Preset the modulator's latch while run is low, so that cycle 1 holds the preset bit.
  always @(negedge clk) begin
    if (enable && !run)
      modulator.latch_state = latch_preset;
  end

  // run and its count of cycles
  always @(posedge run) begin
    run_rise_edge = edge_count;
    if (fresh_wake)
      check(edge_count - ready_edge == READY_TO_RUN,
            $sformatf("run rose %0d edges after ready, expected %0d", edge_count - ready_edge,
                      READY_TO_RUN));
    fresh_wake = 1'b0;
    #1 first_bit = bit_value;
    check(enable, "run rose with enable low");
  end

  always @(negedge run) begin
    run_fall_edge = edge_count;
    if (rst_n)
      check(run_fall_edge - run_rise_edge == CONVERT_CYCLES,
            $sformatf("run was high for %0d cycles", run_fall_edge - run_rise_edge));
  end

  // clk_analog only while enabled and past ready, and only whole high phases
  always @(posedge clk_analog) begin
    clk_analog_rise = $realtime;
    check(clk && enable, "clk_analog rose outside a high phase of clk with enable high");
    check(ready || run, "clk_analog rose in Wake before ready");
  end

  always @(negedge clk_analog) begin
    if (rst_n)
      check($realtime - clk_analog_rise == PERIOD / 2,
            $sformatf("clk_analog high for %0.1f ns", $realtime - clk_analog_rise));
  end

  always @(posedge enable or negedge enable) begin
    if (rst_n)
      check(clk, "enable changed while clk was low");
  end

  // every result against the modulator's own counter cascade
  always @(posedge done) begin
    done_rise_edge = edge_count;
    #1;
    check(done_rise_edge == run_fall_edge, "done did not rise with the fall of run");
    check(!fault, "fault and done both high");
    @(negedge clk);
    conversions = conversions + 1;
    last_code = result;
    check(result == modulator.d_reference,
          $sformatf("D = %0d, the model's cascade gives %0d", result, modulator.d_reference));
    @(posedge clk);
    #1;
    check(!done, "done high for more than one cycle");
  end

  always @(posedge fault) begin
    fault_edge = edge_count;
    faults_seen = faults_seen + 1;
  end

  // overheat moves only when a result is registered
  always @(overheat) begin
    #1;
    if (rst_n)
      check(done && done_rise_edge == edge_count, "overheat changed without a result");
  end

  // stop a hung case
  initial begin
    #(20000 * PERIOD);
    check(1'b0, "watchdog: the cases did not finish");
    $display("tb_gimtherm: checks %0d", checks);
    $display("tb_gimtherm: failures %0d", failures);
    $display("tb_gimtherm: finished");
    $finish;
  end

  task automatic set_temperature(input real celsius);
    // PTAT VX and falling VBE that cross at 140 C near 0.56 V
    modulator.vx = 0.56 * (celsius + 273.15) / 413.15;
    modulator.vbe = 0.56 + 0.00124 * (140.0 - celsius);
  endtask

  function automatic real density();
    return modulator.vx / (modulator.vx + modulator.vbe);
  endfunction

  task automatic convert_once(output integer code);
    integer earlier;
    integer count;
    earlier = conversions;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    count = 0;
    while (conversions == earlier && count < CASE_LIMIT) begin
      @(negedge clk);
      count = count + 1;
    end
    check(conversions == earlier + 1, "no result from a single conversion");
    code = last_code;
    // wait for Sleep
    repeat (2) @(negedge clk);
    check(!enable && !run, "not back in Sleep after a single conversion");
  endtask

  task automatic wait_cycles(input integer count);
    repeat (count) @(negedge clk);
  endtask

  integer code, code_first, code_previous, index, earlier, edges, faults_before, preset_codes[2];
  real    temperatures[4];
  real    hysteresis_temperatures[5];
  logic   hysteresis_expected[5];

  initial begin
    $timeformat(-9, 1, " ns", 1);
    $display("tb_gimtherm: started");
    temperatures = '{-20.0, 27.0, 85.0, 140.0};
    hysteresis_temperatures = '{90.0, 115.0, 130.0, 115.0, 100.0};
    hysteresis_expected = '{1'b0, 1'b0, 1'b1, 1'b1, 1'b0};

    // reset
    #1 rst_n = 1'b0;
    set_temperature(27.0);
    wait_cycles(3);
    rst_n = 1'b1;
    wait_cycles(3);

    // latch preset to 0 and to 1 before run
    for (index = 0; index < 2; index = index + 1) begin
      latch_preset = index[0];
      convert_once(preset_codes[index]);
      check(first_bit == latch_preset, $sformatf("cycle 1 held %b with the latch preset to %b",
                                                 first_bit, latch_preset));
      $display("tb_gimtherm: latch preset %0d at 27 C: D = %0d", index, preset_codes[index]);
    end
    latch_preset = 1'b0;

    // temperatures
    code_previous = -1;
    for (index = 0; index < 4; index = index + 1) begin
      set_temperature(temperatures[index]);
      convert_once(code);
      $display("tb_gimtherm: %0.0f C: D = %0d, mu = %0.5f, D / 8256 = %0.5f", temperatures[index],
               code, density(), real'(code) / FULL_SCALE);
      check(code / real'(FULL_SCALE) - density() < 0.01
            && density() - code / real'(FULL_SCALE) < 0.01,
            $sformatf("D = %0d is far from mu = %0.5f", code, density()));
      check(code > code_previous, "D does not rise with temperature");
      code_previous = code;
    end

    // back-to-back continuous conversions with the latch preset to 1 between them
    set_temperature(85.0);
    latch_preset = 1'b1;
    earlier = conversions;
    @(negedge clk);
    continuous = 1'b1;
    wait (conversions == earlier + 1);
    code_first = last_code;
    edges = run_fall_edge;
    for (index = 0; index < 3; index = index + 1) begin
      wait (conversions == earlier + 2 + index);
      check(last_code == code_first,
            $sformatf("continuous D = %0d after %0d", last_code, code_first));
      check(run_rise_edge - edges == 2,
            $sformatf("run low for %0d cycles between conversions", run_rise_edge - edges));
      edges = run_fall_edge;
      check(enable, "enable fell between continuous conversions");
    end
    $display("tb_gimtherm: four continuous conversions at 85 C: D = %0d", code_first);
    continuous = 1'b0;
    wait_cycles(3);
    check(!enable, "enable high after continuous mode ended");
    check(conversions == earlier + 4, "a conversion after continuous mode ended");
    check(faults_seen == 0, "fault in normal conversions");
    latch_preset = 1'b0;

    // ready held low
    ready_dead = 1'b1;
    earlier = conversions;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    wait_cycles(READY_TIMEOUT + 10);
    check(fault, "no fault with ready held low");
    check(fault_edge - enable_edge == READY_TIMEOUT,
          $sformatf("fault %0d cycles after enable", fault_edge - enable_edge));
    check(!enable && !run, "not in Sleep after the fault");
    check(conversions == earlier, "done with ready held low");
    check(run_rise_edge < enable_edge, "run rose with ready held low");
    $display("tb_gimtherm: ready held low: fault %0d cycles after enable, no done",
             fault_edge - enable_edge);

    // ready late but within the limit, and the fault cleared by the next result
    ready_dead = 1'b0;
    set_temperature(27.0);
    ready_delay = 40.3 * PERIOD;
    convert_once(code);
    check(code == preset_codes[0], "D after a late ready differs");
    check(ready_edge - enable_edge >= 40, "ready did not come late");
    check(!fault, "fault still high after a good result");
    $display("tb_gimtherm: ready after %0d cycles: run %0d cycles later, D = %0d",
             ready_edge - enable_edge, run_rise_edge - ready_edge, code);
    ready_delay = 60.3 * PERIOD;
    convert_once(code);
    check(code == preset_codes[0], "D after a ready at 60 cycles differs");
    check(!fault, "fault with ready at 60 cycles");
    ready_delay = 700.0;

    // overheat trip and release with hysteresis
    set_temperature(125.0);
    convert_once(code);
    trip_code = code;
    set_temperature(105.0);
    convert_once(code);
    release_code = code;
    check(!overheat, "overheat set with the trip code at its maximum");
    $display("tb_gimtherm: trip code %0d, release code %0d", trip_code, release_code);
    for (index = 0; index < 5; index = index + 1) begin
      set_temperature(hysteresis_temperatures[index]);
      convert_once(code);
      check(overheat == hysteresis_expected[index],
            $sformatf("overheat %0b at %0.0f C (D = %0d)", overheat,
                      hysteresis_temperatures[index], code));
      $display("tb_gimtherm: %0.0f C: D = %0d, overheat %0b", hysteresis_temperatures[index],
               code, overheat);
    end

    // trip and release exactly at their codes
    set_temperature(110.0);
    convert_once(code);
    check(!overheat, "overheat before the boundary cases");
    trip_code = code;
    release_code = code - 100;
    convert_once(code_first);
    check(code_first == code, "repeated conversion gave another D");
    check(overheat, "no overheat with D equal to the trip code");
    trip_code = code + 1;
    release_code = code - 1;
    convert_once(code_first);
    check(overheat, "overheat cleared with D between the codes");
    release_code = code;
    convert_once(code_first);
    check(!overheat, "overheat stays with D equal to the release code");
    $display("tb_gimtherm: D = %0d set overheat at the trip code, held it between the codes %s",
             code, "and cleared it at the release code");

    // start is an edge read in Sleep: rises in Wake, Convert and Done start nothing more, and a
    // start held high gives one conversion
    set_temperature(27.0);
    earlier = conversions;
    faults_before = faults_seen;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    wait_cycles(2);
    check(enable && !run, "not in Wake for the start case");
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    wait (run);
    wait_cycles(50);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    wait (done);
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    wait_cycles(READY_TIMEOUT + CONVERT_CYCLES + 20);
    code_first = conversions - earlier;
    check(code_first == 1,
          $sformatf("%0d results from one start and rises in Wake, Convert and Done", code_first));
    check(!enable && faults_seen == faults_before, "not in Sleep without fault after the ignored rises");
    earlier = conversions;
    @(negedge clk);
    start = 1'b1;
    wait_cycles(2 * (READY_TIMEOUT + CONVERT_CYCLES));
    code = conversions - earlier;
    check(code == 1, $sformatf("%0d results with start held high", code));
    start = 1'b0;
    wait_cycles(3);
    check(!enable, "not in Sleep after start fell");
    $display("tb_gimtherm: %0d result from a start and its rises in Wake, Convert and Done, %0d %s",
             code_first, code, "with start held high");

    check(conversions >= 20, $sformatf("only %0d conversions ran", conversions));
    $display("tb_gimtherm: conversions %0d", conversions);
    $display("tb_gimtherm: checks %0d", checks);
    $display("tb_gimtherm: failures %0d", failures);
    $display("tb_gimtherm: finished");
    $finish;
  end

endmodule
