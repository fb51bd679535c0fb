"""ngspice runner and command benches"""
