// ============================================================================
// model_module.va    Parameter lines for the defaults test
// ============================================================================

module defaults_case(A);
    parameter real rs0          = 87e3              from (0:inf);
    parameter real rs_tc1       = 0;
    parameter real knee_snk     = 0.08              from (0:inf);
    parameter real r_ready      = 1e3               from (0:inf);
endmodule
