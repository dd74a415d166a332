# Start-up injector left on

With a wide MN1 (15/8.5) the first sense device on NG (2/8) could not sink the pull-up current
of the injector gate, so the injector kept sinking from PG after start. The sense device
became 4/2, after which the injector carries under 1e-4 % of the master at every start-up
point run.

These figures come from block benches of pb_core and pb_startup on their schematic netlists, run outside the project.
