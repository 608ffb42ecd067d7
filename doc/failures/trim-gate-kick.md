# Trim decisions upset by the finger switching

The trim fingers were first switched at their gates, between VDDA and PG. Setting bit 4 moved some 34 fC onto PG, a 17 mV jump, and the output needs far more than the 100 ns settling cycle to recover from it. With RST_N released early, the first comparison integrated that recovery and stored trim code 15 instead of 19. Every finger now sits on PG permanently and its drain is steered between X and the array's DUMP node, so PG sees no step when a bit changes; the trim then found code 20 against a best code of 19 at tt.
