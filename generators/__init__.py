"""Hdl21 generators of the CFIA cells."""
