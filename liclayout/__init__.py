"""SKY130 layout primitives and an asynchronous sigma-delta modulator built from them."""
