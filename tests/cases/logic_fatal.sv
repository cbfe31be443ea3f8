module celgm_decode (
    input  logic       pd,
    input  logic [3:0] tsel,
    output logic       run, run_n,
    output logic [6:1] pin, pin_n, tst, tst_n,
    output logic       rep, rep_n, dump, dump_n, fwd, fwd_n, rev, rev_n,
    output logic       \ref , ref_n, step, step_n, active, active_n
);

  initial #5 $fatal(1, "stopped");

endmodule
