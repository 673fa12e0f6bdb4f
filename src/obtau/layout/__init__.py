"""Layout flow on SKY130: Magic (kit device generators, our own drawing, DRC, extraction),
Netgen LVS and KLayout DRC, driven from Python."""
