"""The benches: each command bench runs from the project's root as ``python -m benches.NAME``;
benches/lib.py holds what they share."""
