* ============================================================================
* loop_gain.spice    Core loop broken at MP2's drains, small signal
* ============================================================================

* The loop-gain bench writes setup.spice into the run folder, with the core's
* loop broken, and runs this deck there.
.include setup.spice

* ----------------------------------------------------------------------------
* Supplies and power-down
* ----------------------------------------------------------------------------
vsupply  supply_source  0  {vdd}
rsupply  supply_source  vdd  1
vload    vload          0  {vdd}
vpd      pd_source      0  0
rpd      pd_source      pd  1k

* ----------------------------------------------------------------------------
* Macro and loads
* ----------------------------------------------------------------------------
xdut    vdd 0 pd ready isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3  pintail_bias
xloads  isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3 vload 0         bench_output_loads
xlogic  ready vload 0                                                  bench_logic_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* The operating point is that of the closed loop, because the break inductor
* is a short at DC.
ac dec 20 1 1e9

let imaster = @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
if imaster < 1e-6
  echo "core did not start in the operating point"
  quit 1
end

* Returned current per ampere injected into NG
let gain_real   = real(i(v.xdut.xcore.vreturn))
let gain_imag   = imag(i(v.xdut.xcore.vreturn))
let master_op   = imaster * unitvec(length(frequency))
wrdata loop_gain.dat gain_real gain_imag master_op
.endc

.end
