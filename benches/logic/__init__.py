"""The logic bench: the RTL in Icarus on models made from the block benches' transistor runs."""
