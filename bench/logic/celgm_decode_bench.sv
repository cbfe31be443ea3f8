`timescale 1ns / 1ps

module celgm_decode_bench;

  localparam int REPORTED = 20;  // failure lines printed

  // TRUE-POLARITY OUTPUTS
  typedef struct packed {
    logic       run;
    logic [6:1] pin;
    logic [6:1] tst;
    logic       rep;
    logic       dump;
    logic       fwd;
    logic       rev;
    logic       reference;
    logic       step;
    logic       active;
  } outputs_t;

  logic       pd = 1'b1;  // asserted from power-up
  logic [3:0] tsel;
  wire        run, run_n, rep, rep_n, dump, dump_n, fwd, fwd_n;
  wire        rev, rev_n, reference, ref_n, step, step_n, active, active_n;
  wire  [6:1] pin, pin_n, tst, tst_n;

  int table_vectors, reset_vectors, transitions;
  int mismatches, unknowns, reported;

  celgm_decode dut (
      .pd(pd), .tsel(tsel), .run(run), .run_n(run_n),
      .pin(pin), .pin_n(pin_n), .tst(tst), .tst_n(tst_n),
      .rep(rep), .rep_n(rep_n), .dump(dump), .dump_n(dump_n),
      .fwd(fwd), .fwd_n(fwd_n), .rev(rev), .rev_n(rev_n),
      .\ref (reference), .ref_n(ref_n), .step(step), .step_n(step_n),
      .active(active), .active_n(active_n));

  // REFERENCE MODEL
  // Codes 0 and 10 to 15 are normal operation: every pin on, nothing to TESTI.
  function automatic outputs_t expected(input logic power_down, input logic [3:0] code);
    outputs_t   want = '0;
    logic [6:1] test_pins;
    if (!power_down) begin
      for (int k = 1; k <= 6; k++) test_pins[k] = code == k;
      want.run       = 1'b1;
      want.tst       = test_pins;
      want.pin       = ~test_pins;
      want.rep       = code == 7 || code == 8;  // replica drain A to TESTI
      want.dump      = !want.rep;
      want.rev       = code == 8;  // negative input step
      want.fwd       = !want.rev;
      want.reference = code == 9;  // test reference current to TESTI
      want.step      = !want.reference;
      want.active    = code >= 7 && code <= 9;  // test block bias, pair tail and step string
    end
    return want;
  endfunction

  // CHECKING
  function automatic string name(input int position, input bit complement);
    string suffix = complement ? "_n" : "";
    if (position == 19) return {"run", suffix};
    if (position >= 13) return $sformatf("pin%s[%0d]", suffix, position - 12);
    if (position >= 7) return $sformatf("tst%s[%0d]", suffix, position - 6);
    case (position)
      6: return {"rep", suffix};
      5: return {"dump", suffix};
      4: return {"fwd", suffix};
      3: return {"rev", suffix};
      2: return {"ref", suffix};
      1: return {"step", suffix};
      default: return {"active", suffix};
    endcase
  endfunction

  task automatic compare(input string test, input string signal, input logic value, input logic want);
    if (value === want) return;
    if ($isunknown(value)) unknowns++;
    else mismatches++;
    if (reported < REPORTED)
      $display("FAIL %s: pd %b tsel %b, %s is %b, expected %b", test, pd, tsel, signal, value, want);
    reported++;
  endtask

  task automatic check(input string test);
    outputs_t want, value, value_n;
    want    = expected(pd, tsel);
    value   = {run, pin, tst, rep, dump, fwd, rev, reference, step, active};
    value_n = {run_n, pin_n, tst_n, rep_n, dump_n, fwd_n, rev_n, ref_n, step_n, active_n};
    for (int position = $bits(outputs_t) - 1; position >= 0; position--) begin
      compare(test, name(position, 0), value[position], want[position]);
      compare(test, name(position, 1), value_n[position], !want[position]);
    end
    if (test == "reset") reset_vectors++;
    else table_vectors++;
  endtask

  // Each tsel bit from two bits of pattern: 0, 1, x or z
  function automatic logic [3:0] four_valued(input int pattern);
    logic [3:0] value;
    for (int position = 0; position < 4; position++)
      case ((pattern >> 2 * position) & 3)
        0: value[position] = 1'b0;
        1: value[position] = 1'b1;
        2: value[position] = 1'bx;
        default: value[position] = 1'bz;
      endcase
    return value;
  endfunction

  initial begin
    // RESET TEST
    #1 check("reset");  // tsel never driven
    tsel = 'z;
    #1 check("reset");
    for (int pattern = 0; pattern < 256; pattern++) begin
      tsel = four_valued(pattern);
      #1 check("reset");
    end

    // Each running code, then power-down as tsel is lost
    for (int code = 0; code < 16; code++) begin
      pd   = 1'b0;
      tsel = 4'(code);
      #1 check("table");
      pd   = 1'b1;
      tsel = 'x;
      #1 check("reset");
    end

    // TABLE TEST
    // State {pd, tsel}: every state to every state, checked on both sides.
    for (int from = 0; from < 32; from++)
      for (int to = 0; to < 32; to++) begin
        {pd, tsel} = 5'(from);
        #1 check("table");
        {pd, tsel} = 5'(to);
        #1 check("table");
        transitions++;
      end

    $display("table_vectors = %0d", table_vectors);
    $display("transitions = %0d", transitions);
    $display("reset_vectors = %0d", reset_vectors);
    $display("mismatches = %0d", mismatches);
    $display("unknowns = %0d", unknowns);
    $display("logic bench done");
    $finish(0);
  end

endmodule
