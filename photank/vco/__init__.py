"""Oscillator vco_lc"""
