# Array groups drawn with m kept one width error per group

With each bit drawn as one source device with m = 2^k, a 20-seed midscale DNL run at tt gave a sigma of 0.51 LSB and a worst case of 1.18 LSB. The kit scales the threshold and mobility terms by the area of all m copies, but draws the absolute width error (4 nm) once per instance, so bit 7 carried the relative width error of a single 1.3 um unit. The sources are now drawn with ng = 2^k fingers of the unit (w = 2^k x 1.3 um), which scales every term by the group's area. The same run then gave a sigma of 0.08 LSB and a worst case of 0.17 LSB. Cascodes and switches keep m, because their mismatch barely reaches the output current.
