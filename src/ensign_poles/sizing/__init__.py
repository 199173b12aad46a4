"""Sizing of the hold amplifier"""
