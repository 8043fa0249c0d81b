Design log
==========

Each entry records a design failure met while the circuit was built, with its cause and the fix.
