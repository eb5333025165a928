"""SLATE tests, run with make test."""
