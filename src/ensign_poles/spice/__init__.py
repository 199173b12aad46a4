"""ngspice netlists and runs"""
