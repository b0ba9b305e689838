"""Tester of the vinca converter: trim, offset and code checks through ngspice."""
