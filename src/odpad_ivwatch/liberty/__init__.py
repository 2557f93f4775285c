"""Liberty file support."""
