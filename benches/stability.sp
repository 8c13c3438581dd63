Phase margin of the six integrators in the filter's own hold and transfer loops

.include $ROOT/benches/integrator_loops.inc
.end
