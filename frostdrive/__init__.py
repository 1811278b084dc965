"""frost-drive: three-stage unity-gain buffer for a 200 pF load, IHP SG13G2."""
