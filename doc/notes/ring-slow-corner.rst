Fastest band too slow at ss
===========================

With the fastest band placed at 7.8 GHz at tt, the fastest band at ss reached only 5.2 GHz, short of 5.4 GHz. The ring is about a third slower at ss (0.665 V, 125 C, cfactor 1.1) than at tt and 40% to 50% faster at ff, which is a wider spread than the range plan allowed for. The fixed load and the unit capacitor were reduced so that the bands span 2.92 to 8.21 GHz at tt. The fastest band at ss is now 5.69 GHz and the slowest band at ff is 4.40 GHz. The largest step rose to 5.5% at ss, which is still under 6%. The fault was seen in a scratch deck of the ring at ss. The final figures are from benches/ring.sp at ss and ff (schematic).
