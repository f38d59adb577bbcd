# Fake ngspice that hangs without output
exec sleep 30
