"""qpll: design and measurement code of the SG13G2 quadrature clock PLL."""
