"""trotank measurement code: ngspice runs, steady-state solver and code search."""
