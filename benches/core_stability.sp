Drawn core phase margin in the six integrators' own hold and transfer loops

* tgate is no cell of this configuration, so its schematic comes from here.
.include $ROOT/cells/tgate.spice
.include $ROOT/benches/integrator_loops.inc
.end
