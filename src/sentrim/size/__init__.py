"""The `sentrim size` command, its equations and the model's check against ngspice."""
