# Time reversal in the co-simulated ctrl at ff_hot

With ctrl's RTL compiled at a 1 ps time precision, every chain run at ff_hot printed
"Error: time reversal (...) in Icarus Shim VPI!" near clk's falling edges: 74 lines in the
tone run, 70 in psr and 16 in power (`signoff sim signoff/rxfe.toml tone power psr --corner
tt,ff_hot --samples 0`, schematic hpnet and OTA, extracted dsh). The runs at tt printed none.
signoff voids a run that logs an error, so those three rows failed at ff_hot.

Cause: d_cosim advances Icarus to each trial time point. When ngspice then rejects the step
and retries at an earlier time, Icarus is already ahead, and the shim reports the reversal
once it is longer than one tick of the time precision. The largest reversal seen was 2.7 ps,
on steps that straddle the falling clk edge. Icarus cannot step back, but ctrl's state only
changes on an input edge, and the retried step presents the same input values again, so ph
is not clocked twice.

Fix: `rtl/ctrl.sv` and `benches/ctrl_cosim.sv` use a 10 ps time precision, which is the
bridges' own delay. The same ff_hot tone deck, cut to 2 us, printed no reversal and ran in
39 s. The 10 ps grid moves ph's edge by at most 10 ps against a select margin of about 50 ns.
A reversal longer than 10 ps would still void the run, which is what we want.
