"""Orceq bench measurements, stimulus and cable fit."""
