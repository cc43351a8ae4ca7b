"""ophis-quench's Python model (architecture, section "Model"): the
equations of one event, their parameters fitted from block runs of the
drawn top at a corner, and count loss under Poisson arrivals."""
