"""IBIS file support."""
