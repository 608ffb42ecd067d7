# CCII window moved with the resistor corner

The window edges were first set by a 1 uA current through rhigh resistors from VDDA. At ss and -40 C the rhigh resistance rose by 45 %, so the upper edge dropped below the middle of the window and the upper half conveyed 10 uA with VIN at rest. We now use rppd for the string, whose spread over the four corners is about a fifth of rhigh's, and set its lengths by simulation (the edges came out 163 mV and 266 mV below VDDA at tt, 167 mV and 272 mV at ss, -40 C).
