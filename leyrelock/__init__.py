"""leyrelock integer-N charge-pump PLL: benches, measurements and model."""
