"""Benches: deck rendering, runner and cache."""
