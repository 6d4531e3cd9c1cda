"""bandboost-tx: the link model, measurements and bench drivers of a 25 Gb/s NRZ transmitter slice."""
