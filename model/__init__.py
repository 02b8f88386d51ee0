"""The Verilog-A model of abipulse, its parameters from block simulations,
and its bench (python3 -m model.bench) and long record (python3 -m model.spectrum)."""
