"""Hand-over views of the hold amplifier"""
