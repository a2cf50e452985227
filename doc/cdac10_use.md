The device voltages below hold when each conversion state sets one trial bit and clears at most the bit before it, and when the down switches of the reset turn on over 20 ns. A step of many bits at once fails the kit's 1.6 V rating at ff, and a faster reset reached 1.601 V there (attempt 12).

The top plates float during a conversion and the top-plate switches leak into them, most at ff and 85 C, so the figures hold for conversions at 1 MS/s, as in the SFDR testbench. A conversion with trials ten times longer misses the 0.25 LSB INL of the specification at ff.
