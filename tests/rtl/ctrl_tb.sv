`timescale 1ns / 1ps

module ctrl_tb;

  localparam real T = 250.0;
  localparam real WIDTH = 10.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic force_range = 1'b0;
  logic frange = 1'b0;
  logic ev = 1'b0;
  logic ph, rsel, hold, restore, evt, evt_range, ovr;
  logic [6:0] outputs;

  ctrl dut (.*);

  assign outputs = {ph, rsel, hold, restore, evt, evt_range, ovr};

  // clock, posedges at 125 ns + k * 250 ns

  bit clock_running = 1'b1;

  always begin
    #(T / 2);
    if (clock_running) clk = ~clk;
  end

  // checks

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit condition);
    if (condition) begin
      passed++;
      $display("PASS  %s", name);
    end else begin
      failed++;
      $display("FAIL  %s", name);
    end
  endtask

  // scoreboard: the range at each event against RANGE at each EVT

  // a rule's change reaches the integrators a few nanoseconds after its edge, so an event within
  // half a clock of that edge belongs to the old range, while FORCE and FRANGE act at once
  bit rsel_before, rsel_change_forced;
  realtime rsel_changed = -1.0e9;

  always @(rsel) begin
    rsel_before = !rsel;
    rsel_changed = $realtime;
    rsel_change_forced = force_range || !rst_n;
  end

  function automatic bit integration_range();
    if (!rsel_change_forced && $realtime - rsel_changed < T / 2) return rsel_before;
    return rsel;
  endfunction

  bit expected[$];
  bit reported_ranges[$];
  bit scoreboard_on = 1'b1;
  int sent, reported, range_errors, late_reports;
  realtime first_report, last_report;

  always @(posedge ev)
    if (rst_n) begin
      sent++;
      if (scoreboard_on) expected.push_back(integration_range());
    end

  always @(posedge clk)
    if (evt === 1'b1) begin
      if (reported == 0) first_report = $realtime;
      last_report = $realtime;
      reported++;
      if (evt_range === 1'b0 && rsel === 1'b1) late_reports++;
      if (scoreboard_on) begin
        reported_ranges.push_back(evt_range);
        if (expected.size() == 0) range_errors++;
        else if (expected.pop_front() !== evt_range) range_errors++;
      end
    end

  // unknown outputs after the first reset

  bit x_watch = 1'b0;
  int x_errors = 0;

  always @(outputs, posedge clk)
    if (x_watch && $isunknown(outputs)) begin
      if (x_errors == 0) $display("unknown output at %.0f ns: %b", $realtime, outputs);
      x_errors++;
    end

  // edge log

  realtime ev_rise, rsel_rise, rsel_fall;
  int rsel_rises, rsel_falls, restore_pulses, restore_long, ph_changes, ovr_rises, ovr_falls;
  bit restore_seen;

  always @(posedge ev) ev_rise = $realtime;
  always @(ph) ph_changes++;
  always @(posedge ovr) ovr_rises++;
  always @(negedge ovr) ovr_falls++;

  always @(posedge rsel) begin
    rsel_rise = $realtime;
    rsel_rises++;
  end

  always @(negedge rsel) begin
    rsel_fall = $realtime;
    rsel_falls++;
  end

  always @(posedge clk) begin
    if (restore === 1'b1) begin
      restore_pulses++;
      if (restore_seen) restore_long++;
    end
    restore_seen = restore === 1'b1;
  end

  // stimulus helpers

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic to_mid_cycle();
    @(posedge clk);
    #(T / 2);
  endtask

  task automatic pulse();
    ev = 1'b1;
    #(WIDTH);
    ev = 1'b0;
  endtask

  task automatic pulse_after(input real delay);
    #(delay - WIDTH);
    pulse();
  endtask

  task automatic hold_ev(input real duration);
    ev = 1'b1;
    #(duration);
    ev = 1'b0;
  endtask

  task automatic train(input real period, input int count);
    pulse();
    repeat (count - 1) pulse_after(period);
  endtask

  // a converter: one event per period of the selected range, restarted at every range change
  task automatic convert(input real period1, input real period2, input real duration, input bit now);
    realtime stop_time;
    bit changed;
    stop_time = $realtime + duration;
    if (now) pulse();
    while ($realtime < stop_time) begin
      changed = 1'b0;
      fork
        #((rsel ? period2 : period1) - WIDTH);
        @(rsel) changed = 1'b1;
      join_any
      disable fork;
      if (!changed && $realtime < stop_time) pulse();
    end
  endtask

  task automatic clear_log();
    expected.delete();
    reported_ranges.delete();
    sent = 0;
    reported = 0;
    range_errors = 0;
    late_reports = 0;
    rsel_rises = 0;
    rsel_falls = 0;
    restore_pulses = 0;
    restore_long = 0;
    ph_changes = 0;
    ovr_rises = 0;
    ovr_falls = 0;
  endtask

  task automatic apply_reset();
    to_mid_cycle();
    rst_n = 1'b0;
    #(T);
    rst_n = 1'b1;
    clear_log();
    clocks(4);
  endtask

  task automatic end_sequence(input string name);
    clocks(100);
    check($sformatf("%s: every event reported once with its range (%0d sent, %0d reported)",
                    name, sent, reported),
          reported == sent && range_errors == 0 && expected.size() == 0);
  endtask

  task automatic enter_range2();
    to_mid_cycle();
    train(50.0, 10);
    wait (rsel === 1'b1);
    #1;
  endtask

  // sequences

  task automatic reset_sequence();
    #(T * 3 + 30);
    rst_n = 1'b0;
    #1;
    check("reset: every output known at once", !$isunknown(outputs));
    check("reset: HOLD 1, range 1, PH 0, EVT RANGE OVR RESTORE 0",
          hold === 1 && rsel === 0 && ph === 0 && evt === 0 && evt_range === 0 && ovr === 0 && restore === 0);
    x_watch = 1'b1;
    #(T * 2);
    rst_n = 1'b1;
    #1;
    check("reset: HOLD follows RST_N at release", hold === 1'b0);
    clear_log();
    clocks(4);
  endtask

  task automatic up_gaps(input string name, input real offset, input real g0, input real g1,
                         input real g2, input real g3, input bit up);
    apply_reset();
    to_mid_cycle();
    #(offset);
    pulse();
    pulse_after(g0 * T);
    pulse_after(g1 * T);
    pulse_after(g2 * T);
    pulse_after(g3 * T);
    clocks(30);
    if (up)
      check($sformatf("%s: up within 3 clocks of the fifth event", name),
            rsel_rises == 1 && rsel_rise - ev_rise <= 3 * T);
    else
      check($sformatf("%s: stays in range 1", name), rsel_rises == 0 && rsel === 1'b0);
    end_sequence(name);
  endtask

  // four events close after reset or a range change, then a fifth: only the fifth may switch up
  task automatic up_from_reset();
    to_mid_cycle();
    rst_n = 1'b0;
    #(T);
    rst_n = 1'b1;
    clear_log();
    pulse_after(3 * T);
    repeat (3) pulse_after(5 * T);
    #(4 * T);
    check("up rule: no period counted from reset", rsel_rises == 0);
    pulse_after(T);
    clocks(5);
    check("up rule: fifth event completes four periods of 5 clocks", rsel_rises == 1);
    end_sequence("up rule from reset");
  endtask

  task automatic up_from_range_change();
    apply_reset();
    enter_range2();
    wait (rsel === 1'b0);
    #1;
    rsel_rises = 0;
    #(T / 2);
    pulse_after(2 * T);
    repeat (3) pulse_after(5 * T);
    #(4 * T);
    check("up rule: no period counted from a down-switch", rsel_rises == 0);
    pulse_after(T);
    clocks(5);
    check("up rule: fifth event after a down-switch switches up", rsel_rises == 1);
    end_sequence("up rule from range change");
  endtask

  task automatic dr1_train(input real mhz);
    realtime start;
    apply_reset();
    to_mid_cycle();
    #37;
    start = $realtime;
    convert(1000.0 / mhz, 100000.0 / mhz, 4000.0, 1'b1);
    check($sformatf("DR1 %.1f MHz: up %.0f ns after the first event (at most 2000)", mhz, rsel_rise - start),
          rsel_rises == 1 && rsel_rise - start <= 2000.0);
    end_sequence($sformatf("DR1 %.1f MHz", mhz));
  endtask

  task automatic dr8_step();
    apply_reset();
    to_mid_cycle();
    #61;
    convert(250.0, 25000.0, 30000.0, 1'b1);
    check($sformatf("DR8: range-1 events reported after the up-switch carry RANGE 0 (%0d such)", late_reports),
          late_reports > 0 && rsel_rises == 1);
    end_sequence("DR8 step to 400 nA");
  endtask

  task automatic down_rule();
    realtime up_time;
    apply_reset();
    enter_range2();
    up_time = rsel_rise;
    wait (rsel === 1'b0);
    #1;
    check($sformatf("down rule: down %.0f clocks after the up-switch with no event (625 to 628)",
                    (rsel_fall - up_time) / T),
          rsel_fall - up_time >= 625 * T && rsel_fall - up_time <= 628 * T);
    end_sequence("down rule after up-switch");

    apply_reset();
    enter_range2();
    rsel_falls = 0;
    to_mid_cycle();
    pulse_after(300 * T);
    repeat (4) pulse_after(620 * T);
    check("down rule: range-2 periods of 620 clocks keep range 2", rsel_falls == 0 && rsel === 1'b1);
    wait (rsel === 1'b0);
    #1;
    check($sformatf("down rule: down %.0f clocks after the last event (625 to 628)", (rsel_fall - ev_rise) / T),
          rsel_fall - ev_rise >= 625 * T && rsel_fall - ev_rise <= 628 * T);
    end_sequence("down rule after a period");
  endtask

  task automatic overrange_range1();
    apply_reset();
    to_mid_cycle();
    hold_ev(6 * T);
    clocks(10);
    check($sformatf("overrange in range 1: up %.1f clocks after EV rose (5 to 6)", (rsel_rise - ev_rise) / T),
          rsel_rises == 1 && rsel_rise - ev_rise >= 5 * T && rsel_rise - ev_rise <= 6 * T);
    check("overrange in range 1: no OVR, no RESTORE", ovr === 1'b0 && restore_pulses == 0);
    end_sequence("overrange in range 1");
  endtask

  task automatic overrange_range2();
    realtime fall;
    apply_reset();
    enter_range2();
    clocks(20);
    to_mid_cycle();
    hold_ev(10 * T);
    check("overrange in range 2: OVR set", ovr === 1'b1);
    check($sformatf("overrange in range 2: RESTORE pulses one clock wide (%0d pulses)", restore_pulses),
          restore_pulses >= 1 && restore_long == 0);
    check("overrange in range 2: range 2 kept", rsel === 1'b1 && rsel_falls == 0);
    clocks(100);
    check("overrange in range 2: OVR held after EV falls", ovr === 1'b1);
    to_mid_cycle();
    hold_ev(10 * T);
    clocks(100);
    check("overrange in range 2: a second stuck event keeps OVR set throughout", ovr === 1'b1 && ovr_falls == 0);
    pulse_after(300 * T);
    clocks(6);
    check("overrange in range 2: a normal period clears OVR", ovr === 1'b0 && rsel === 1'b1);
    end_sequence("overrange in range 2");

    apply_reset();
    enter_range2();
    clocks(20);
    to_mid_cycle();
    hold_ev(700 * T);
    check("overrange in range 2: EV high for 700 clocks blocks the down rule", rsel === 1'b1 && rsel_falls == 0);
    check($sformatf("overrange in range 2: RESTORE repeats while EV stays high (%0d pulses)", restore_pulses),
          restore_pulses > 100 && restore_long == 0 && ovr === 1'b1);
    fall = $realtime;
    wait (rsel === 1'b0);
    #1;
    check($sformatf("overrange in range 2: down %.0f clocks after EV fell (625 to 630)", (rsel_fall - fall) / T),
          rsel_fall - fall >= 625 * T && rsel_fall - fall <= 630 * T && ovr === 1'b0);
    end_sequence("overrange held 700 clocks");
  endtask

  task automatic overrange_then_input(input string name, input real period1, input int range1_events);
    realtime fall;
    apply_reset();
    enter_range2();
    clocks(20);
    to_mid_cycle();
    hold_ev(10 * T);
    fall = $realtime;
    check($sformatf("%s: OVR set", name), ovr === 1'b1);
    fork
      begin
        #(600 * T);
        check($sformatf("%s: OVR still set 600 clocks after EV fell", name), ovr === 1'b1);
      end
    join_none
    if (period1 > 0)
      convert(period1, 100.0 * period1, 628 * T + (range1_events + 0.5) * period1, 1'b0);
    else
      clocks(2000);
    check($sformatf("%s: back to range 1 %.0f clocks after EV fell (625 to 630)", name, (rsel_fall - fall) / T),
          rsel_falls == 1 && rsel_fall - fall >= 625 * T && rsel_fall - fall <= 630 * T);
    check($sformatf("%s: OVR cleared, range 1 kept (%0d events after)", name, sent - 11),
          ovr === 1'b0 && rsel === 1'b0 && rsel_rises == 1 && sent - 11 == range1_events);
    end_sequence(name);
  endtask

  task automatic forced_range1_overrange();
    apply_reset();
    force_range = 1'b1;
    frange = 1'b0;
    clocks(4);
    to_mid_cycle();
    hold_ev(6 * T);
    clocks(10);
    check("forced range 1 overrange: one RESTORE, no OVR, range 1 kept",
          restore_pulses == 1 && restore_long == 0 && ovr === 1'b0 && rsel_rises == 0);
    force_range = 1'b0;
    end_sequence("forced range 1 overrange");
  endtask

  task automatic force_clock_running();
    apply_reset();
    force_range = 1'b1;
    frange = 1'b0;
    clocks(4);
    to_mid_cycle();
    train(50.0, 60);
    clocks(20);
    check("force: FRANGE 0 holds range 1 through a 20 MHz train", rsel_rises == 0 && rsel === 1'b0);
    end_sequence("force range 1");

    frange = 1'b1;
    clocks(4);
    clear_log();
    to_mid_cycle();
    train(2000.0, 3);
    clocks(1000);
    check("force: FRANGE 1 holds range 2 through 1000 idle clocks", rsel_falls == 0 && rsel === 1'b1);
    end_sequence("force range 2");

    force_range = 1'b0;
    #1;
    check("force: release keeps range 2", rsel === 1'b1);
    wait (rsel === 1'b0);
    #1;
    check("force: down rule acts after release", rsel_falls == 1);
    end_sequence("force release");
  endtask

  task automatic force_clock_stopped();
    int ph_before;
    apply_reset();
    enter_range2();
    clocks(20);
    to_mid_cycle();
    hold_ev(10 * T);
    check("clock stopped: OVR set before the stop", ovr === 1'b1 && rsel === 1'b1);
    clocks(100);
    clear_log();
    @(negedge clk);
    clock_running = 1'b0;
    #(T);
    rst_n = 1'b0;
    #1;
    check("clock stopped: reset gives HOLD 1, range 1, PH 0, OVR 0 at once",
          hold === 1 && rsel === 0 && ph === 0 && ovr === 0 && evt === 0 && restore === 0);
    #(T);
    rst_n = 1'b1;
    #1;
    check("clock stopped: HOLD released", hold === 1'b0);
    force_range = 1'b1;
    frange = 1'b1;
    #1;
    check("clock stopped: FORCE 1 FRANGE 1 gives RSEL 1", rsel === 1'b1);
    frange = 1'b0;
    #1;
    check("clock stopped: FRANGE 0 gives RSEL 0", rsel === 1'b0);
    frange = 1'b1;
    #1;
    ph_before = ph;
    ph_changes = 0;
    repeat (3) pulse_after(300.0);
    #1;
    check("clock stopped: PH toggles on each event", ph_changes == 3 && ph !== ph_before);
    rst_n = 1'b0;
    #1;
    check("clock stopped: forced reset gives HOLD 1, PH 0, RSEL FRANGE", hold === 1 && ph === 0 && rsel === 1);
    #(T);
    rst_n = 1'b1;
    force_range = 1'b0;
    #1;
    check("clock stopped: FORCE 0 gives range 1", rsel === 1'b0 && hold === 1'b0);
    clock_running = 1'b1;
    clear_log();
    clocks(10);
    up_rule_quick();
  endtask

  task automatic up_rule_quick();
    to_mid_cycle();
    train(100.0, 8);
    clocks(10);
    check("clock restarted: up rule works again", rsel === 1'b1);
    end_sequence("clock restarted");
  endtask

  // an event near the edge on which the range changes

  task automatic expect_range(input string name, input string which, input int index, input bit range);
    check($sformatf("%s: %s reported in range %0d", name, which, range + 1),
          reported_ranges.size() > index && reported_ranges[index] === range);
  endtask

  // one event at an offset from the edge on which the range changes, and the edge checked
  task automatic event_at_edge(input string name, input realtime switch_time, input real offset,
                               input bit rising, output int probe);
    #(switch_time + offset * T - $realtime);
    probe = sent;
    pulse();
    clocks(10);
    if (rising)
      check($sformatf("%s: up on its edge", name),
            rsel_rises == 1 && rsel_rise - switch_time < 1.0 && switch_time - rsel_rise < 1.0);
    else
      check($sformatf("%s: down on its edge", name),
            rsel_falls == 1 && rsel_fall - switch_time < 1.0 && switch_time - rsel_fall < 1.0);
  endtask

  task automatic down_race(input real offset);
    string name;
    realtime down_edge;
    int probe;
    name = $sformatf("down race, event %+.0f ns from the down edge", offset * T);
    apply_reset();
    enter_range2();
    clocks(20);
    to_mid_cycle();
    pulse();
    down_edge = $realtime - WIDTH + T / 2 + 627 * T;
    event_at_edge(name, down_edge, offset, 1'b0, probe);
    expect_range(name, "event", probe, offset < 0.5);
    end_sequence(name);
  endtask

  task automatic up_race(input real offset);
    string name;
    realtime up_edge;
    int probe;
    name = $sformatf("up race, event %+.0f ns from the up edge", offset * T);
    apply_reset();
    to_mid_cycle();
    pulse();
    repeat (4) pulse_after(5 * T);
    up_edge = $realtime - WIDTH + T / 2 + 2 * T;
    event_at_edge(name, up_edge, offset, 1'b1, probe);
    expect_range(name, "event", probe, offset > 0.5);
    end_sequence(name);
  endtask

  // EV falls just in time for the overrange rule to switch up, and the next event follows
  task automatic overrange_race(input real offset);
    string name;
    realtime up_edge;
    int probe;
    name = $sformatf("overrange race, event %+.0f ns from the up edge", offset * T);
    apply_reset();
    to_mid_cycle();
    ev = 1'b1;
    up_edge = $realtime + T / 2 + 5 * T;
    #(4.1 * T);
    ev = 1'b0;
    event_at_edge(name, up_edge, offset, 1'b1, probe);
    expect_range(name, "stuck event", 0, 1'b0);
    expect_range(name, "next event", probe, offset > 0.5);
    end_sequence(name);
  endtask

  // range-1 events at 9 MHz up to the switch, the last crossing reaching EV just after the up edge
  task automatic up_switch_crossing();
    string name;
    int range2_reports;
    name = "up-switch at 9 MHz, last event 2 ns after the up edge";
    apply_reset();
    to_mid_cycle();
    #37;
    fork
      begin
        pulse();
        forever pulse_after(110.0);
      end
      wait (rsel === 1'b1);
    join_any
    disable fork;
    ev = 1'b0;
    #2;
    pulse();
    clocks(10);
    range2_reports = 0;
    foreach (reported_ranges[k]) range2_reports += reported_ranges[k];
    check($sformatf("%s: %0d events, none reported in range 2 (%0d)", name, sent, range2_reports),
          rsel === 1'b1 && sent > 6 && range2_reports == 0);
    end_sequence(name);
  endtask

  task automatic frange_race(input bit range, input real offset);
    string name;
    int probe;
    name = $sformatf("FRANGE race to range %0d, event %+.0f ns from the change", range + 1, offset * T);
    apply_reset();
    force_range = 1'b1;
    frange = !range;
    clocks(4);
    to_mid_cycle();
    fork
      #(3 * T) frange = range;
      begin
        #(3 * T + offset * T - WIDTH);
        probe = sent;
        pulse();
      end
    join
    clocks(10);
    expect_range(name, "event", probe, offset > 0 ? range : !range);
    end_sequence(name);
    force_range = 1'b0;
  endtask

  task automatic frange_between_events(input bit range);
    string name;
    name = $sformatf("FRANGE change to range %0d between two events of one clock", range + 1);
    apply_reset();
    force_range = 1'b1;
    frange = !range;
    clocks(4);
    to_mid_cycle();
    pulse_after(0.3 * T);
    #(0.2 * T);
    frange = range;
    pulse_after(0.2 * T);
    clocks(10);
    expect_range(name, "first event", 0, !range);
    expect_range(name, "second event", 1, range);
    end_sequence(name);
    force_range = 1'b0;
  endtask

  task automatic force_race(input real offset);
    string name;
    int probe;
    name = $sformatf("FORCE race to range 2, event %+.0f ns from FORCE", offset * T);
    apply_reset();
    frange = 1'b1;
    clocks(4);
    to_mid_cycle();
    fork
      #(3 * T) force_range = 1'b1;
      begin
        #(3 * T + offset * T - WIDTH);
        probe = sent;
        pulse();
      end
    join
    clocks(10);
    expect_range(name, "event", probe, offset > 0);
    end_sequence(name);
    force_range = 1'b0;
    frange = 1'b0;
  endtask

  task automatic queue_overflow();
    int earlier;
    apply_reset();
    force_range = 1'b1;
    frange = 1'b0;
    clocks(4);
    scoreboard_on = 1'b0;
    to_mid_cycle();
    #5;
    train(25.0, 400);
    clocks(150);
    check($sformatf("queue: 40 MHz for 40 clocks reports the queue plus the drain (%0d of 400)", reported),
          reported >= 100 && reported <= 110);
    check("queue: EVT high on every clock until drained",
          (last_report - first_report) / T + 1 == reported);
    earlier = reported;
    to_mid_cycle();
    pulse();
    clocks(10);
    check("queue: one event after the overflow gives one EVT", reported == earlier + 1 && evt_range === 1'b0);
    scoreboard_on = 1'b1;
    force_range = 1'b0;
    clear_log();
  endtask

  // fast range-2 events, periods in clocks

  task automatic fast_start(input bit forced);
    apply_reset();
    if (forced) begin
      force_range = 1'b1;
      frange = 1'b1;
      clocks(4);
    end else begin
      enter_range2();
      clocks(20);
    end
    to_mid_cycle();
    #37;
  endtask

  task automatic fast_periods(input string name, input real period, input int count, input bit set,
                              input bit forced);
    fast_start(forced);
    pulse();
    pulse_after(period * T);
    clocks(4);
    check($sformatf("%s: no OVR after one period", name), ovr === 1'b0);
    repeat (count - 2) pulse_after(period * T);
    clocks(4);
    if (set)
      check($sformatf("%s: OVR set, range 2 kept", name), ovr === 1'b1 && rsel === 1'b1 && ovr_falls == 0);
    else
      check($sformatf("%s: no OVR", name), ovr === 1'b0 && ovr_rises == 0 && rsel === 1'b1);
    check($sformatf("%s: no RESTORE", name), restore_pulses == 0);
    if (forced) begin
      force_range = 1'b0;
      frange = 1'b0;
    end
    end_sequence(name);
  endtask

  task automatic fast_set_time(input real period);
    string name;
    name = $sformatf("fast range 2, %.0f-clock periods", period);
    fast_start(1'b0);
    pulse();
    pulse_after(period * T);
    pulse_after(period * T);
    clocks(2);
    check($sformatf("%s: no OVR two clocks after the third event", name), ovr === 1'b0);
    clocks(2);
    check($sformatf("%s: OVR four clocks after the third event", name), ovr === 1'b1);
    end_sequence(name);
  endtask

  task automatic fast_then_slow();
    string name;
    name = "fast range 2 then 4-clock periods";
    fast_start(1'b0);
    train(2 * T, 6);
    clocks(4);
    check($sformatf("%s: OVR set", name), ovr === 1'b1);
    pulse_after(4 * T);
    clocks(4);
    check($sformatf("%s: OVR kept after one 4-clock period", name), ovr === 1'b1);
    pulse_after(4 * T);
    clocks(5);
    check($sformatf("%s: OVR cleared after two", name), ovr === 1'b0 && ovr_falls == 1 && rsel === 1'b1);
    to_mid_cycle();
    pulse();
    pulse_after(2 * T);
    pulse_after(3 * T);
    clocks(4);
    check($sformatf("%s: set again by periods of 2 and 3", name), ovr === 1'b1 && ovr_rises == 2);
    end_sequence(name);
  endtask

  task automatic fast_then_idle();
    string name;
    name = "fast range 2 then no input";
    fast_start(1'b0);
    train(2 * T, 6);
    clocks(4);
    check($sformatf("%s: OVR set", name), ovr === 1'b1);
    clocks(600);
    check($sformatf("%s: OVR and range 2 held 600 clocks on", name), ovr === 1'b1 && rsel === 1'b1);
    clocks(40);
    check($sformatf("%s: down-switch clears OVR", name), ovr === 1'b0 && rsel === 1'b0 && rsel_falls == 1);
    end_sequence(name);
  endtask

  task automatic fast_after_stuck();
    string name;
    name = "stuck event then fast range 2";
    fast_start(1'b0);
    hold_ev(10 * T);
    check($sformatf("%s: OVR set by the stuck event", name), ovr === 1'b1);
    pulse_after(2 * T);
    repeat (10) pulse_after(2 * T);
    clocks(4);
    check($sformatf("%s: OVR held throughout", name), ovr === 1'b1 && ovr_falls == 0);
    end_sequence(name);
  endtask

  task automatic fast_range1_forced();
    string name;
    name = "forced range 1, 2-clock periods";
    apply_reset();
    force_range = 1'b1;
    frange = 1'b0;
    clocks(4);
    to_mid_cycle();
    train(2 * T, 12);
    clocks(4);
    check($sformatf("%s: no OVR", name), ovr === 1'b0 && ovr_rises == 0 && rsel === 1'b0);
    force_range = 1'b0;
    end_sequence(name);
  endtask

  task automatic fast_frange_change();
    string name;
    name = "forced range 2 with fast events, FRANGE to range 1";
    fast_start(1'b1);
    train(2 * T, 6);
    clocks(4);
    check($sformatf("%s: OVR set", name), ovr === 1'b1);
    frange = 1'b0;
    clocks(4);
    check($sformatf("%s: OVR cleared with the range change", name), ovr === 1'b0 && rsel === 1'b0);
    force_range = 1'b0;
    end_sequence(name);
  endtask

  real rule_offsets[] = '{-2.4, -1.4, -0.4, -0.08, 0.08, 0.3, 0.6, 1.6};
  real overrange_offsets[] = '{-0.4, -0.08, 0.08, 0.3, 0.6, 1.6};
  real force_offsets[] = '{-2.24, -1.24, -0.24, 0.24, 1.24, 2.24};

  // a rule that never fires would leave a wait hanging
  initial begin
    #20ms;
    check("watchdog: sequences finished within 20 ms of simulated time", 1'b0);
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(1);
  end

  initial begin
    reset_sequence();

    up_gaps("up rule 5 5 5 5 (20)", 0, 5, 5, 5, 5, 1);
    up_gaps("up rule 14 2 2 2 (20)", 0, 14, 2, 2, 2, 1);
    up_gaps("up rule 2 2 2 14 (20)", 0, 2, 2, 2, 14, 1);
    up_gaps("up rule 6 5 5 5 (21)", 0, 6, 5, 5, 5, 0);
    up_gaps("up rule 15 2 2 2 (21)", 0, 15, 2, 2, 2, 0);
    up_gaps("up rule 2 2 2 15 (21)", 0, 2, 2, 2, 15, 0);
    up_gaps("up rule 3 3 3 30 (39)", 0, 3, 3, 3, 30, 0);
    for (int k = 0; k < 5; k++) begin
      up_gaps($sformatf("up rule 19 clocks, offset %0d ns", 23 + 47 * k), 23 + 47 * k, 4.3, 5.1, 4.9, 4.7, 1);
      up_gaps($sformatf("up rule 22 clocks, offset %0d ns", 23 + 47 * k), 23 + 47 * k, 5.6, 5.4, 5.5, 5.5, 0);
    end
    up_from_reset();
    up_from_range_change();

    dr1_train(4.0);
    dr1_train(7.5);
    dr1_train(8.0);
    dr1_train(8.5);
    dr1_train(16.0);
    dr1_train(20.0);
    dr8_step();

    down_rule();

    overrange_range1();
    overrange_range2();
    overrange_then_input("overrange then 40 nA", 2500.0, 3);
    overrange_then_input("overrange then 100 pA", 1.0e6, 2);
    overrange_then_input("overrange then zero input", 0.0, 0);
    forced_range1_overrange();

    fast_periods("fast range 2, periods of 2 clocks", 2.0, 10, 1, 1'b0);
    fast_periods("fast range 2, periods of 3 clocks", 3.0, 10, 1, 1'b0);
    fast_periods("fast range 2, periods of 4 clocks", 4.0, 10, 0, 1'b0);
    fast_periods("fast range 2, periods of 5 clocks", 5.0, 10, 0, 1'b0);
    fast_periods("range 2 at 10 uA read 1.25% fast (3.95 clocks)", 3.95, 40, 0, 1'b0);
    fast_periods("range 2 at 11.6 uA (3.45 clocks)", 3.45, 20, 1, 1'b0);
    fast_periods("range 2 at 10.8 uA (3.7 clocks)", 3.7, 20, 0, 1'b0);
    fast_periods("fast range 2, two events per clock", 0.5, 10, 1, 1'b0);
    fast_periods("forced range 2, periods of 2 clocks", 2.0, 10, 1, 1'b1);
    fast_periods("forced range 2, periods of 4 clocks", 4.0, 10, 0, 1'b1);
    fast_set_time(2.0);
    fast_set_time(3.0);
    fast_then_slow();
    fast_then_idle();
    fast_after_stuck();
    fast_range1_forced();
    fast_frange_change();

    force_clock_running();
    force_clock_stopped();

    queue_overflow();

    // offsets in clocks from the edge or change; an event 2.4 clocks ahead is taken in on the rule's own edge
    foreach (rule_offsets[k]) down_race(rule_offsets[k]);
    foreach (rule_offsets[k]) up_race(rule_offsets[k]);
    up_switch_crossing();
    foreach (overrange_offsets[k]) overrange_race(overrange_offsets[k]);
    foreach (force_offsets[k]) begin
      frange_race(1'b1, force_offsets[k]);
      frange_race(1'b0, force_offsets[k]);
      force_race(force_offsets[k]);
    end
    frange_between_events(1'b1);
    frange_between_events(1'b0);

    check($sformatf("no unknown output after the first reset (%0d seen)", x_errors), x_errors == 0);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $finish_and_return(1);
    $finish(0);
  end

endmodule
