"""Python model of the buffer: loop, settling, offset and noise."""
