* channel: one lossy 50 ohm line a side, written by waira/channel.py
* (python3 -m waira.channel); edit the values there, not here
* 32 pi sections, 160 ps, SDD21 -10.250 dB at 8 GHz
.subckt channel inp inn outp outn
ccpin inp 0 8e-14
lcpin inp p0 1.5e-10
lcpout p32 outp 1.5e-10
ccpout outp 0 8e-14
rp0 p0 ps0_0 0.1789
lp0 ps0_0 ps0_1 2.5e-10
rp0s0 ps0_1 ps0_2 0.24951
lp0s0 ps0_1 ps0_2 1.3237e-10
rp0s1 ps0_2 ps0_3 0.52837
lp0s1 ps0_2 ps0_3 5.6062e-11
rp0s2 ps0_3 ps0_4 1.152
lp0s2 ps0_3 ps0_4 2.4446e-11
rp0s3 ps0_4 p1 3.118
lp0s3 ps0_4 p1 1.3233e-11
rp1 p1 ps1_0 0.1789
lp1 ps1_0 ps1_1 2.5e-10
rp1s0 ps1_1 ps1_2 0.24951
lp1s0 ps1_1 ps1_2 1.3237e-10
rp1s1 ps1_2 ps1_3 0.52837
lp1s1 ps1_2 ps1_3 5.6062e-11
rp1s2 ps1_3 ps1_4 1.152
lp1s2 ps1_3 ps1_4 2.4446e-11
rp1s3 ps1_4 p2 3.118
lp1s3 ps1_4 p2 1.3233e-11
rp2 p2 ps2_0 0.1789
lp2 ps2_0 ps2_1 2.5e-10
rp2s0 ps2_1 ps2_2 0.24951
lp2s0 ps2_1 ps2_2 1.3237e-10
rp2s1 ps2_2 ps2_3 0.52837
lp2s1 ps2_2 ps2_3 5.6062e-11
rp2s2 ps2_3 ps2_4 1.152
lp2s2 ps2_3 ps2_4 2.4446e-11
rp2s3 ps2_4 p3 3.118
lp2s3 ps2_4 p3 1.3233e-11
rp3 p3 ps3_0 0.1789
lp3 ps3_0 ps3_1 2.5e-10
rp3s0 ps3_1 ps3_2 0.24951
lp3s0 ps3_1 ps3_2 1.3237e-10
rp3s1 ps3_2 ps3_3 0.52837
lp3s1 ps3_2 ps3_3 5.6062e-11
rp3s2 ps3_3 ps3_4 1.152
lp3s2 ps3_3 ps3_4 2.4446e-11
rp3s3 ps3_4 p4 3.118
lp3s3 ps3_4 p4 1.3233e-11
rp4 p4 ps4_0 0.1789
lp4 ps4_0 ps4_1 2.5e-10
rp4s0 ps4_1 ps4_2 0.24951
lp4s0 ps4_1 ps4_2 1.3237e-10
rp4s1 ps4_2 ps4_3 0.52837
lp4s1 ps4_2 ps4_3 5.6062e-11
rp4s2 ps4_3 ps4_4 1.152
lp4s2 ps4_3 ps4_4 2.4446e-11
rp4s3 ps4_4 p5 3.118
lp4s3 ps4_4 p5 1.3233e-11
rp5 p5 ps5_0 0.1789
lp5 ps5_0 ps5_1 2.5e-10
rp5s0 ps5_1 ps5_2 0.24951
lp5s0 ps5_1 ps5_2 1.3237e-10
rp5s1 ps5_2 ps5_3 0.52837
lp5s1 ps5_2 ps5_3 5.6062e-11
rp5s2 ps5_3 ps5_4 1.152
lp5s2 ps5_3 ps5_4 2.4446e-11
rp5s3 ps5_4 p6 3.118
lp5s3 ps5_4 p6 1.3233e-11
rp6 p6 ps6_0 0.1789
lp6 ps6_0 ps6_1 2.5e-10
rp6s0 ps6_1 ps6_2 0.24951
lp6s0 ps6_1 ps6_2 1.3237e-10
rp6s1 ps6_2 ps6_3 0.52837
lp6s1 ps6_2 ps6_3 5.6062e-11
rp6s2 ps6_3 ps6_4 1.152
lp6s2 ps6_3 ps6_4 2.4446e-11
rp6s3 ps6_4 p7 3.118
lp6s3 ps6_4 p7 1.3233e-11
rp7 p7 ps7_0 0.1789
lp7 ps7_0 ps7_1 2.5e-10
rp7s0 ps7_1 ps7_2 0.24951
lp7s0 ps7_1 ps7_2 1.3237e-10
rp7s1 ps7_2 ps7_3 0.52837
lp7s1 ps7_2 ps7_3 5.6062e-11
rp7s2 ps7_3 ps7_4 1.152
lp7s2 ps7_3 ps7_4 2.4446e-11
rp7s3 ps7_4 p8 3.118
lp7s3 ps7_4 p8 1.3233e-11
rp8 p8 ps8_0 0.1789
lp8 ps8_0 ps8_1 2.5e-10
rp8s0 ps8_1 ps8_2 0.24951
lp8s0 ps8_1 ps8_2 1.3237e-10
rp8s1 ps8_2 ps8_3 0.52837
lp8s1 ps8_2 ps8_3 5.6062e-11
rp8s2 ps8_3 ps8_4 1.152
lp8s2 ps8_3 ps8_4 2.4446e-11
rp8s3 ps8_4 p9 3.118
lp8s3 ps8_4 p9 1.3233e-11
rp9 p9 ps9_0 0.1789
lp9 ps9_0 ps9_1 2.5e-10
rp9s0 ps9_1 ps9_2 0.24951
lp9s0 ps9_1 ps9_2 1.3237e-10
rp9s1 ps9_2 ps9_3 0.52837
lp9s1 ps9_2 ps9_3 5.6062e-11
rp9s2 ps9_3 ps9_4 1.152
lp9s2 ps9_3 ps9_4 2.4446e-11
rp9s3 ps9_4 p10 3.118
lp9s3 ps9_4 p10 1.3233e-11
rp10 p10 ps10_0 0.1789
lp10 ps10_0 ps10_1 2.5e-10
rp10s0 ps10_1 ps10_2 0.24951
lp10s0 ps10_1 ps10_2 1.3237e-10
rp10s1 ps10_2 ps10_3 0.52837
lp10s1 ps10_2 ps10_3 5.6062e-11
rp10s2 ps10_3 ps10_4 1.152
lp10s2 ps10_3 ps10_4 2.4446e-11
rp10s3 ps10_4 p11 3.118
lp10s3 ps10_4 p11 1.3233e-11
rp11 p11 ps11_0 0.1789
lp11 ps11_0 ps11_1 2.5e-10
rp11s0 ps11_1 ps11_2 0.24951
lp11s0 ps11_1 ps11_2 1.3237e-10
rp11s1 ps11_2 ps11_3 0.52837
lp11s1 ps11_2 ps11_3 5.6062e-11
rp11s2 ps11_3 ps11_4 1.152
lp11s2 ps11_3 ps11_4 2.4446e-11
rp11s3 ps11_4 p12 3.118
lp11s3 ps11_4 p12 1.3233e-11
rp12 p12 ps12_0 0.1789
lp12 ps12_0 ps12_1 2.5e-10
rp12s0 ps12_1 ps12_2 0.24951
lp12s0 ps12_1 ps12_2 1.3237e-10
rp12s1 ps12_2 ps12_3 0.52837
lp12s1 ps12_2 ps12_3 5.6062e-11
rp12s2 ps12_3 ps12_4 1.152
lp12s2 ps12_3 ps12_4 2.4446e-11
rp12s3 ps12_4 p13 3.118
lp12s3 ps12_4 p13 1.3233e-11
rp13 p13 ps13_0 0.1789
lp13 ps13_0 ps13_1 2.5e-10
rp13s0 ps13_1 ps13_2 0.24951
lp13s0 ps13_1 ps13_2 1.3237e-10
rp13s1 ps13_2 ps13_3 0.52837
lp13s1 ps13_2 ps13_3 5.6062e-11
rp13s2 ps13_3 ps13_4 1.152
lp13s2 ps13_3 ps13_4 2.4446e-11
rp13s3 ps13_4 p14 3.118
lp13s3 ps13_4 p14 1.3233e-11
rp14 p14 ps14_0 0.1789
lp14 ps14_0 ps14_1 2.5e-10
rp14s0 ps14_1 ps14_2 0.24951
lp14s0 ps14_1 ps14_2 1.3237e-10
rp14s1 ps14_2 ps14_3 0.52837
lp14s1 ps14_2 ps14_3 5.6062e-11
rp14s2 ps14_3 ps14_4 1.152
lp14s2 ps14_3 ps14_4 2.4446e-11
rp14s3 ps14_4 p15 3.118
lp14s3 ps14_4 p15 1.3233e-11
rp15 p15 ps15_0 0.1789
lp15 ps15_0 ps15_1 2.5e-10
rp15s0 ps15_1 ps15_2 0.24951
lp15s0 ps15_1 ps15_2 1.3237e-10
rp15s1 ps15_2 ps15_3 0.52837
lp15s1 ps15_2 ps15_3 5.6062e-11
rp15s2 ps15_3 ps15_4 1.152
lp15s2 ps15_3 ps15_4 2.4446e-11
rp15s3 ps15_4 p16 3.118
lp15s3 ps15_4 p16 1.3233e-11
rp16 p16 ps16_0 0.1789
lp16 ps16_0 ps16_1 2.5e-10
rp16s0 ps16_1 ps16_2 0.24951
lp16s0 ps16_1 ps16_2 1.3237e-10
rp16s1 ps16_2 ps16_3 0.52837
lp16s1 ps16_2 ps16_3 5.6062e-11
rp16s2 ps16_3 ps16_4 1.152
lp16s2 ps16_3 ps16_4 2.4446e-11
rp16s3 ps16_4 p17 3.118
lp16s3 ps16_4 p17 1.3233e-11
rp17 p17 ps17_0 0.1789
lp17 ps17_0 ps17_1 2.5e-10
rp17s0 ps17_1 ps17_2 0.24951
lp17s0 ps17_1 ps17_2 1.3237e-10
rp17s1 ps17_2 ps17_3 0.52837
lp17s1 ps17_2 ps17_3 5.6062e-11
rp17s2 ps17_3 ps17_4 1.152
lp17s2 ps17_3 ps17_4 2.4446e-11
rp17s3 ps17_4 p18 3.118
lp17s3 ps17_4 p18 1.3233e-11
rp18 p18 ps18_0 0.1789
lp18 ps18_0 ps18_1 2.5e-10
rp18s0 ps18_1 ps18_2 0.24951
lp18s0 ps18_1 ps18_2 1.3237e-10
rp18s1 ps18_2 ps18_3 0.52837
lp18s1 ps18_2 ps18_3 5.6062e-11
rp18s2 ps18_3 ps18_4 1.152
lp18s2 ps18_3 ps18_4 2.4446e-11
rp18s3 ps18_4 p19 3.118
lp18s3 ps18_4 p19 1.3233e-11
rp19 p19 ps19_0 0.1789
lp19 ps19_0 ps19_1 2.5e-10
rp19s0 ps19_1 ps19_2 0.24951
lp19s0 ps19_1 ps19_2 1.3237e-10
rp19s1 ps19_2 ps19_3 0.52837
lp19s1 ps19_2 ps19_3 5.6062e-11
rp19s2 ps19_3 ps19_4 1.152
lp19s2 ps19_3 ps19_4 2.4446e-11
rp19s3 ps19_4 p20 3.118
lp19s3 ps19_4 p20 1.3233e-11
rp20 p20 ps20_0 0.1789
lp20 ps20_0 ps20_1 2.5e-10
rp20s0 ps20_1 ps20_2 0.24951
lp20s0 ps20_1 ps20_2 1.3237e-10
rp20s1 ps20_2 ps20_3 0.52837
lp20s1 ps20_2 ps20_3 5.6062e-11
rp20s2 ps20_3 ps20_4 1.152
lp20s2 ps20_3 ps20_4 2.4446e-11
rp20s3 ps20_4 p21 3.118
lp20s3 ps20_4 p21 1.3233e-11
rp21 p21 ps21_0 0.1789
lp21 ps21_0 ps21_1 2.5e-10
rp21s0 ps21_1 ps21_2 0.24951
lp21s0 ps21_1 ps21_2 1.3237e-10
rp21s1 ps21_2 ps21_3 0.52837
lp21s1 ps21_2 ps21_3 5.6062e-11
rp21s2 ps21_3 ps21_4 1.152
lp21s2 ps21_3 ps21_4 2.4446e-11
rp21s3 ps21_4 p22 3.118
lp21s3 ps21_4 p22 1.3233e-11
rp22 p22 ps22_0 0.1789
lp22 ps22_0 ps22_1 2.5e-10
rp22s0 ps22_1 ps22_2 0.24951
lp22s0 ps22_1 ps22_2 1.3237e-10
rp22s1 ps22_2 ps22_3 0.52837
lp22s1 ps22_2 ps22_3 5.6062e-11
rp22s2 ps22_3 ps22_4 1.152
lp22s2 ps22_3 ps22_4 2.4446e-11
rp22s3 ps22_4 p23 3.118
lp22s3 ps22_4 p23 1.3233e-11
rp23 p23 ps23_0 0.1789
lp23 ps23_0 ps23_1 2.5e-10
rp23s0 ps23_1 ps23_2 0.24951
lp23s0 ps23_1 ps23_2 1.3237e-10
rp23s1 ps23_2 ps23_3 0.52837
lp23s1 ps23_2 ps23_3 5.6062e-11
rp23s2 ps23_3 ps23_4 1.152
lp23s2 ps23_3 ps23_4 2.4446e-11
rp23s3 ps23_4 p24 3.118
lp23s3 ps23_4 p24 1.3233e-11
rp24 p24 ps24_0 0.1789
lp24 ps24_0 ps24_1 2.5e-10
rp24s0 ps24_1 ps24_2 0.24951
lp24s0 ps24_1 ps24_2 1.3237e-10
rp24s1 ps24_2 ps24_3 0.52837
lp24s1 ps24_2 ps24_3 5.6062e-11
rp24s2 ps24_3 ps24_4 1.152
lp24s2 ps24_3 ps24_4 2.4446e-11
rp24s3 ps24_4 p25 3.118
lp24s3 ps24_4 p25 1.3233e-11
rp25 p25 ps25_0 0.1789
lp25 ps25_0 ps25_1 2.5e-10
rp25s0 ps25_1 ps25_2 0.24951
lp25s0 ps25_1 ps25_2 1.3237e-10
rp25s1 ps25_2 ps25_3 0.52837
lp25s1 ps25_2 ps25_3 5.6062e-11
rp25s2 ps25_3 ps25_4 1.152
lp25s2 ps25_3 ps25_4 2.4446e-11
rp25s3 ps25_4 p26 3.118
lp25s3 ps25_4 p26 1.3233e-11
rp26 p26 ps26_0 0.1789
lp26 ps26_0 ps26_1 2.5e-10
rp26s0 ps26_1 ps26_2 0.24951
lp26s0 ps26_1 ps26_2 1.3237e-10
rp26s1 ps26_2 ps26_3 0.52837
lp26s1 ps26_2 ps26_3 5.6062e-11
rp26s2 ps26_3 ps26_4 1.152
lp26s2 ps26_3 ps26_4 2.4446e-11
rp26s3 ps26_4 p27 3.118
lp26s3 ps26_4 p27 1.3233e-11
rp27 p27 ps27_0 0.1789
lp27 ps27_0 ps27_1 2.5e-10
rp27s0 ps27_1 ps27_2 0.24951
lp27s0 ps27_1 ps27_2 1.3237e-10
rp27s1 ps27_2 ps27_3 0.52837
lp27s1 ps27_2 ps27_3 5.6062e-11
rp27s2 ps27_3 ps27_4 1.152
lp27s2 ps27_3 ps27_4 2.4446e-11
rp27s3 ps27_4 p28 3.118
lp27s3 ps27_4 p28 1.3233e-11
rp28 p28 ps28_0 0.1789
lp28 ps28_0 ps28_1 2.5e-10
rp28s0 ps28_1 ps28_2 0.24951
lp28s0 ps28_1 ps28_2 1.3237e-10
rp28s1 ps28_2 ps28_3 0.52837
lp28s1 ps28_2 ps28_3 5.6062e-11
rp28s2 ps28_3 ps28_4 1.152
lp28s2 ps28_3 ps28_4 2.4446e-11
rp28s3 ps28_4 p29 3.118
lp28s3 ps28_4 p29 1.3233e-11
rp29 p29 ps29_0 0.1789
lp29 ps29_0 ps29_1 2.5e-10
rp29s0 ps29_1 ps29_2 0.24951
lp29s0 ps29_1 ps29_2 1.3237e-10
rp29s1 ps29_2 ps29_3 0.52837
lp29s1 ps29_2 ps29_3 5.6062e-11
rp29s2 ps29_3 ps29_4 1.152
lp29s2 ps29_3 ps29_4 2.4446e-11
rp29s3 ps29_4 p30 3.118
lp29s3 ps29_4 p30 1.3233e-11
rp30 p30 ps30_0 0.1789
lp30 ps30_0 ps30_1 2.5e-10
rp30s0 ps30_1 ps30_2 0.24951
lp30s0 ps30_1 ps30_2 1.3237e-10
rp30s1 ps30_2 ps30_3 0.52837
lp30s1 ps30_2 ps30_3 5.6062e-11
rp30s2 ps30_3 ps30_4 1.152
lp30s2 ps30_3 ps30_4 2.4446e-11
rp30s3 ps30_4 p31 3.118
lp30s3 ps30_4 p31 1.3233e-11
rp31 p31 ps31_0 0.1789
lp31 ps31_0 ps31_1 2.5e-10
rp31s0 ps31_1 ps31_2 0.24951
lp31s0 ps31_1 ps31_2 1.3237e-10
rp31s1 ps31_2 ps31_3 0.52837
lp31s1 ps31_2 ps31_3 5.6062e-11
rp31s2 ps31_3 ps31_4 1.152
lp31s2 ps31_3 ps31_4 2.4446e-11
rp31s3 ps31_4 p32 3.118
lp31s3 ps31_4 p32 1.3233e-11
cp0 p0 0 5e-14
rp0d0 p0 pd0_0 37180
cp0d0 pd0_0 0 1.42685e-14
rp0d1 p0 pd0_1 4640.8
cp0d1 pd0_1 0 1.14315e-14
rp0d2 p0 pd0_2 373.76
cp0d2 pd0_2 0 1.41945e-14
cp1 p1 0 1e-13
rp1d0 p1 pd1_0 18590
cp1d0 pd1_0 0 2.8537e-14
rp1d1 p1 pd1_1 2320.4
cp1d1 pd1_1 0 2.2863e-14
rp1d2 p1 pd1_2 186.88
cp1d2 pd1_2 0 2.8389e-14
cp2 p2 0 1e-13
rp2d0 p2 pd2_0 18590
cp2d0 pd2_0 0 2.8537e-14
rp2d1 p2 pd2_1 2320.4
cp2d1 pd2_1 0 2.2863e-14
rp2d2 p2 pd2_2 186.88
cp2d2 pd2_2 0 2.8389e-14
cp3 p3 0 1e-13
rp3d0 p3 pd3_0 18590
cp3d0 pd3_0 0 2.8537e-14
rp3d1 p3 pd3_1 2320.4
cp3d1 pd3_1 0 2.2863e-14
rp3d2 p3 pd3_2 186.88
cp3d2 pd3_2 0 2.8389e-14
cp4 p4 0 1e-13
rp4d0 p4 pd4_0 18590
cp4d0 pd4_0 0 2.8537e-14
rp4d1 p4 pd4_1 2320.4
cp4d1 pd4_1 0 2.2863e-14
rp4d2 p4 pd4_2 186.88
cp4d2 pd4_2 0 2.8389e-14
cp5 p5 0 1e-13
rp5d0 p5 pd5_0 18590
cp5d0 pd5_0 0 2.8537e-14
rp5d1 p5 pd5_1 2320.4
cp5d1 pd5_1 0 2.2863e-14
rp5d2 p5 pd5_2 186.88
cp5d2 pd5_2 0 2.8389e-14
cp6 p6 0 1e-13
rp6d0 p6 pd6_0 18590
cp6d0 pd6_0 0 2.8537e-14
rp6d1 p6 pd6_1 2320.4
cp6d1 pd6_1 0 2.2863e-14
rp6d2 p6 pd6_2 186.88
cp6d2 pd6_2 0 2.8389e-14
cp7 p7 0 1e-13
rp7d0 p7 pd7_0 18590
cp7d0 pd7_0 0 2.8537e-14
rp7d1 p7 pd7_1 2320.4
cp7d1 pd7_1 0 2.2863e-14
rp7d2 p7 pd7_2 186.88
cp7d2 pd7_2 0 2.8389e-14
cp8 p8 0 1e-13
rp8d0 p8 pd8_0 18590
cp8d0 pd8_0 0 2.8537e-14
rp8d1 p8 pd8_1 2320.4
cp8d1 pd8_1 0 2.2863e-14
rp8d2 p8 pd8_2 186.88
cp8d2 pd8_2 0 2.8389e-14
cp9 p9 0 1e-13
rp9d0 p9 pd9_0 18590
cp9d0 pd9_0 0 2.8537e-14
rp9d1 p9 pd9_1 2320.4
cp9d1 pd9_1 0 2.2863e-14
rp9d2 p9 pd9_2 186.88
cp9d2 pd9_2 0 2.8389e-14
cp10 p10 0 1e-13
rp10d0 p10 pd10_0 18590
cp10d0 pd10_0 0 2.8537e-14
rp10d1 p10 pd10_1 2320.4
cp10d1 pd10_1 0 2.2863e-14
rp10d2 p10 pd10_2 186.88
cp10d2 pd10_2 0 2.8389e-14
cp11 p11 0 1e-13
rp11d0 p11 pd11_0 18590
cp11d0 pd11_0 0 2.8537e-14
rp11d1 p11 pd11_1 2320.4
cp11d1 pd11_1 0 2.2863e-14
rp11d2 p11 pd11_2 186.88
cp11d2 pd11_2 0 2.8389e-14
cp12 p12 0 1e-13
rp12d0 p12 pd12_0 18590
cp12d0 pd12_0 0 2.8537e-14
rp12d1 p12 pd12_1 2320.4
cp12d1 pd12_1 0 2.2863e-14
rp12d2 p12 pd12_2 186.88
cp12d2 pd12_2 0 2.8389e-14
cp13 p13 0 1e-13
rp13d0 p13 pd13_0 18590
cp13d0 pd13_0 0 2.8537e-14
rp13d1 p13 pd13_1 2320.4
cp13d1 pd13_1 0 2.2863e-14
rp13d2 p13 pd13_2 186.88
cp13d2 pd13_2 0 2.8389e-14
cp14 p14 0 1e-13
rp14d0 p14 pd14_0 18590
cp14d0 pd14_0 0 2.8537e-14
rp14d1 p14 pd14_1 2320.4
cp14d1 pd14_1 0 2.2863e-14
rp14d2 p14 pd14_2 186.88
cp14d2 pd14_2 0 2.8389e-14
cp15 p15 0 1e-13
rp15d0 p15 pd15_0 18590
cp15d0 pd15_0 0 2.8537e-14
rp15d1 p15 pd15_1 2320.4
cp15d1 pd15_1 0 2.2863e-14
rp15d2 p15 pd15_2 186.88
cp15d2 pd15_2 0 2.8389e-14
cp16 p16 0 1e-13
rp16d0 p16 pd16_0 18590
cp16d0 pd16_0 0 2.8537e-14
rp16d1 p16 pd16_1 2320.4
cp16d1 pd16_1 0 2.2863e-14
rp16d2 p16 pd16_2 186.88
cp16d2 pd16_2 0 2.8389e-14
cp17 p17 0 1e-13
rp17d0 p17 pd17_0 18590
cp17d0 pd17_0 0 2.8537e-14
rp17d1 p17 pd17_1 2320.4
cp17d1 pd17_1 0 2.2863e-14
rp17d2 p17 pd17_2 186.88
cp17d2 pd17_2 0 2.8389e-14
cp18 p18 0 1e-13
rp18d0 p18 pd18_0 18590
cp18d0 pd18_0 0 2.8537e-14
rp18d1 p18 pd18_1 2320.4
cp18d1 pd18_1 0 2.2863e-14
rp18d2 p18 pd18_2 186.88
cp18d2 pd18_2 0 2.8389e-14
cp19 p19 0 1e-13
rp19d0 p19 pd19_0 18590
cp19d0 pd19_0 0 2.8537e-14
rp19d1 p19 pd19_1 2320.4
cp19d1 pd19_1 0 2.2863e-14
rp19d2 p19 pd19_2 186.88
cp19d2 pd19_2 0 2.8389e-14
cp20 p20 0 1e-13
rp20d0 p20 pd20_0 18590
cp20d0 pd20_0 0 2.8537e-14
rp20d1 p20 pd20_1 2320.4
cp20d1 pd20_1 0 2.2863e-14
rp20d2 p20 pd20_2 186.88
cp20d2 pd20_2 0 2.8389e-14
cp21 p21 0 1e-13
rp21d0 p21 pd21_0 18590
cp21d0 pd21_0 0 2.8537e-14
rp21d1 p21 pd21_1 2320.4
cp21d1 pd21_1 0 2.2863e-14
rp21d2 p21 pd21_2 186.88
cp21d2 pd21_2 0 2.8389e-14
cp22 p22 0 1e-13
rp22d0 p22 pd22_0 18590
cp22d0 pd22_0 0 2.8537e-14
rp22d1 p22 pd22_1 2320.4
cp22d1 pd22_1 0 2.2863e-14
rp22d2 p22 pd22_2 186.88
cp22d2 pd22_2 0 2.8389e-14
cp23 p23 0 1e-13
rp23d0 p23 pd23_0 18590
cp23d0 pd23_0 0 2.8537e-14
rp23d1 p23 pd23_1 2320.4
cp23d1 pd23_1 0 2.2863e-14
rp23d2 p23 pd23_2 186.88
cp23d2 pd23_2 0 2.8389e-14
cp24 p24 0 1e-13
rp24d0 p24 pd24_0 18590
cp24d0 pd24_0 0 2.8537e-14
rp24d1 p24 pd24_1 2320.4
cp24d1 pd24_1 0 2.2863e-14
rp24d2 p24 pd24_2 186.88
cp24d2 pd24_2 0 2.8389e-14
cp25 p25 0 1e-13
rp25d0 p25 pd25_0 18590
cp25d0 pd25_0 0 2.8537e-14
rp25d1 p25 pd25_1 2320.4
cp25d1 pd25_1 0 2.2863e-14
rp25d2 p25 pd25_2 186.88
cp25d2 pd25_2 0 2.8389e-14
cp26 p26 0 1e-13
rp26d0 p26 pd26_0 18590
cp26d0 pd26_0 0 2.8537e-14
rp26d1 p26 pd26_1 2320.4
cp26d1 pd26_1 0 2.2863e-14
rp26d2 p26 pd26_2 186.88
cp26d2 pd26_2 0 2.8389e-14
cp27 p27 0 1e-13
rp27d0 p27 pd27_0 18590
cp27d0 pd27_0 0 2.8537e-14
rp27d1 p27 pd27_1 2320.4
cp27d1 pd27_1 0 2.2863e-14
rp27d2 p27 pd27_2 186.88
cp27d2 pd27_2 0 2.8389e-14
cp28 p28 0 1e-13
rp28d0 p28 pd28_0 18590
cp28d0 pd28_0 0 2.8537e-14
rp28d1 p28 pd28_1 2320.4
cp28d1 pd28_1 0 2.2863e-14
rp28d2 p28 pd28_2 186.88
cp28d2 pd28_2 0 2.8389e-14
cp29 p29 0 1e-13
rp29d0 p29 pd29_0 18590
cp29d0 pd29_0 0 2.8537e-14
rp29d1 p29 pd29_1 2320.4
cp29d1 pd29_1 0 2.2863e-14
rp29d2 p29 pd29_2 186.88
cp29d2 pd29_2 0 2.8389e-14
cp30 p30 0 1e-13
rp30d0 p30 pd30_0 18590
cp30d0 pd30_0 0 2.8537e-14
rp30d1 p30 pd30_1 2320.4
cp30d1 pd30_1 0 2.2863e-14
rp30d2 p30 pd30_2 186.88
cp30d2 pd30_2 0 2.8389e-14
cp31 p31 0 1e-13
rp31d0 p31 pd31_0 18590
cp31d0 pd31_0 0 2.8537e-14
rp31d1 p31 pd31_1 2320.4
cp31d1 pd31_1 0 2.2863e-14
rp31d2 p31 pd31_2 186.88
cp31d2 pd31_2 0 2.8389e-14
cp32 p32 0 5e-14
rp32d0 p32 pd32_0 37180
cp32d0 pd32_0 0 1.42685e-14
rp32d1 p32 pd32_1 4640.8
cp32d1 pd32_1 0 1.14315e-14
rp32d2 p32 pd32_2 373.76
cp32d2 pd32_2 0 1.41945e-14
ccnin inn 0 8e-14
lcnin inn n0 1.5e-10
lcnout n32 outn 1.5e-10
ccnout outn 0 8e-14
rn0 n0 ns0_0 0.1789
ln0 ns0_0 ns0_1 2.5e-10
rn0s0 ns0_1 ns0_2 0.24951
ln0s0 ns0_1 ns0_2 1.3237e-10
rn0s1 ns0_2 ns0_3 0.52837
ln0s1 ns0_2 ns0_3 5.6062e-11
rn0s2 ns0_3 ns0_4 1.152
ln0s2 ns0_3 ns0_4 2.4446e-11
rn0s3 ns0_4 n1 3.118
ln0s3 ns0_4 n1 1.3233e-11
rn1 n1 ns1_0 0.1789
ln1 ns1_0 ns1_1 2.5e-10
rn1s0 ns1_1 ns1_2 0.24951
ln1s0 ns1_1 ns1_2 1.3237e-10
rn1s1 ns1_2 ns1_3 0.52837
ln1s1 ns1_2 ns1_3 5.6062e-11
rn1s2 ns1_3 ns1_4 1.152
ln1s2 ns1_3 ns1_4 2.4446e-11
rn1s3 ns1_4 n2 3.118
ln1s3 ns1_4 n2 1.3233e-11
rn2 n2 ns2_0 0.1789
ln2 ns2_0 ns2_1 2.5e-10
rn2s0 ns2_1 ns2_2 0.24951
ln2s0 ns2_1 ns2_2 1.3237e-10
rn2s1 ns2_2 ns2_3 0.52837
ln2s1 ns2_2 ns2_3 5.6062e-11
rn2s2 ns2_3 ns2_4 1.152
ln2s2 ns2_3 ns2_4 2.4446e-11
rn2s3 ns2_4 n3 3.118
ln2s3 ns2_4 n3 1.3233e-11
rn3 n3 ns3_0 0.1789
ln3 ns3_0 ns3_1 2.5e-10
rn3s0 ns3_1 ns3_2 0.24951
ln3s0 ns3_1 ns3_2 1.3237e-10
rn3s1 ns3_2 ns3_3 0.52837
ln3s1 ns3_2 ns3_3 5.6062e-11
rn3s2 ns3_3 ns3_4 1.152
ln3s2 ns3_3 ns3_4 2.4446e-11
rn3s3 ns3_4 n4 3.118
ln3s3 ns3_4 n4 1.3233e-11
rn4 n4 ns4_0 0.1789
ln4 ns4_0 ns4_1 2.5e-10
rn4s0 ns4_1 ns4_2 0.24951
ln4s0 ns4_1 ns4_2 1.3237e-10
rn4s1 ns4_2 ns4_3 0.52837
ln4s1 ns4_2 ns4_3 5.6062e-11
rn4s2 ns4_3 ns4_4 1.152
ln4s2 ns4_3 ns4_4 2.4446e-11
rn4s3 ns4_4 n5 3.118
ln4s3 ns4_4 n5 1.3233e-11
rn5 n5 ns5_0 0.1789
ln5 ns5_0 ns5_1 2.5e-10
rn5s0 ns5_1 ns5_2 0.24951
ln5s0 ns5_1 ns5_2 1.3237e-10
rn5s1 ns5_2 ns5_3 0.52837
ln5s1 ns5_2 ns5_3 5.6062e-11
rn5s2 ns5_3 ns5_4 1.152
ln5s2 ns5_3 ns5_4 2.4446e-11
rn5s3 ns5_4 n6 3.118
ln5s3 ns5_4 n6 1.3233e-11
rn6 n6 ns6_0 0.1789
ln6 ns6_0 ns6_1 2.5e-10
rn6s0 ns6_1 ns6_2 0.24951
ln6s0 ns6_1 ns6_2 1.3237e-10
rn6s1 ns6_2 ns6_3 0.52837
ln6s1 ns6_2 ns6_3 5.6062e-11
rn6s2 ns6_3 ns6_4 1.152
ln6s2 ns6_3 ns6_4 2.4446e-11
rn6s3 ns6_4 n7 3.118
ln6s3 ns6_4 n7 1.3233e-11
rn7 n7 ns7_0 0.1789
ln7 ns7_0 ns7_1 2.5e-10
rn7s0 ns7_1 ns7_2 0.24951
ln7s0 ns7_1 ns7_2 1.3237e-10
rn7s1 ns7_2 ns7_3 0.52837
ln7s1 ns7_2 ns7_3 5.6062e-11
rn7s2 ns7_3 ns7_4 1.152
ln7s2 ns7_3 ns7_4 2.4446e-11
rn7s3 ns7_4 n8 3.118
ln7s3 ns7_4 n8 1.3233e-11
rn8 n8 ns8_0 0.1789
ln8 ns8_0 ns8_1 2.5e-10
rn8s0 ns8_1 ns8_2 0.24951
ln8s0 ns8_1 ns8_2 1.3237e-10
rn8s1 ns8_2 ns8_3 0.52837
ln8s1 ns8_2 ns8_3 5.6062e-11
rn8s2 ns8_3 ns8_4 1.152
ln8s2 ns8_3 ns8_4 2.4446e-11
rn8s3 ns8_4 n9 3.118
ln8s3 ns8_4 n9 1.3233e-11
rn9 n9 ns9_0 0.1789
ln9 ns9_0 ns9_1 2.5e-10
rn9s0 ns9_1 ns9_2 0.24951
ln9s0 ns9_1 ns9_2 1.3237e-10
rn9s1 ns9_2 ns9_3 0.52837
ln9s1 ns9_2 ns9_3 5.6062e-11
rn9s2 ns9_3 ns9_4 1.152
ln9s2 ns9_3 ns9_4 2.4446e-11
rn9s3 ns9_4 n10 3.118
ln9s3 ns9_4 n10 1.3233e-11
rn10 n10 ns10_0 0.1789
ln10 ns10_0 ns10_1 2.5e-10
rn10s0 ns10_1 ns10_2 0.24951
ln10s0 ns10_1 ns10_2 1.3237e-10
rn10s1 ns10_2 ns10_3 0.52837
ln10s1 ns10_2 ns10_3 5.6062e-11
rn10s2 ns10_3 ns10_4 1.152
ln10s2 ns10_3 ns10_4 2.4446e-11
rn10s3 ns10_4 n11 3.118
ln10s3 ns10_4 n11 1.3233e-11
rn11 n11 ns11_0 0.1789
ln11 ns11_0 ns11_1 2.5e-10
rn11s0 ns11_1 ns11_2 0.24951
ln11s0 ns11_1 ns11_2 1.3237e-10
rn11s1 ns11_2 ns11_3 0.52837
ln11s1 ns11_2 ns11_3 5.6062e-11
rn11s2 ns11_3 ns11_4 1.152
ln11s2 ns11_3 ns11_4 2.4446e-11
rn11s3 ns11_4 n12 3.118
ln11s3 ns11_4 n12 1.3233e-11
rn12 n12 ns12_0 0.1789
ln12 ns12_0 ns12_1 2.5e-10
rn12s0 ns12_1 ns12_2 0.24951
ln12s0 ns12_1 ns12_2 1.3237e-10
rn12s1 ns12_2 ns12_3 0.52837
ln12s1 ns12_2 ns12_3 5.6062e-11
rn12s2 ns12_3 ns12_4 1.152
ln12s2 ns12_3 ns12_4 2.4446e-11
rn12s3 ns12_4 n13 3.118
ln12s3 ns12_4 n13 1.3233e-11
rn13 n13 ns13_0 0.1789
ln13 ns13_0 ns13_1 2.5e-10
rn13s0 ns13_1 ns13_2 0.24951
ln13s0 ns13_1 ns13_2 1.3237e-10
rn13s1 ns13_2 ns13_3 0.52837
ln13s1 ns13_2 ns13_3 5.6062e-11
rn13s2 ns13_3 ns13_4 1.152
ln13s2 ns13_3 ns13_4 2.4446e-11
rn13s3 ns13_4 n14 3.118
ln13s3 ns13_4 n14 1.3233e-11
rn14 n14 ns14_0 0.1789
ln14 ns14_0 ns14_1 2.5e-10
rn14s0 ns14_1 ns14_2 0.24951
ln14s0 ns14_1 ns14_2 1.3237e-10
rn14s1 ns14_2 ns14_3 0.52837
ln14s1 ns14_2 ns14_3 5.6062e-11
rn14s2 ns14_3 ns14_4 1.152
ln14s2 ns14_3 ns14_4 2.4446e-11
rn14s3 ns14_4 n15 3.118
ln14s3 ns14_4 n15 1.3233e-11
rn15 n15 ns15_0 0.1789
ln15 ns15_0 ns15_1 2.5e-10
rn15s0 ns15_1 ns15_2 0.24951
ln15s0 ns15_1 ns15_2 1.3237e-10
rn15s1 ns15_2 ns15_3 0.52837
ln15s1 ns15_2 ns15_3 5.6062e-11
rn15s2 ns15_3 ns15_4 1.152
ln15s2 ns15_3 ns15_4 2.4446e-11
rn15s3 ns15_4 n16 3.118
ln15s3 ns15_4 n16 1.3233e-11
rn16 n16 ns16_0 0.1789
ln16 ns16_0 ns16_1 2.5e-10
rn16s0 ns16_1 ns16_2 0.24951
ln16s0 ns16_1 ns16_2 1.3237e-10
rn16s1 ns16_2 ns16_3 0.52837
ln16s1 ns16_2 ns16_3 5.6062e-11
rn16s2 ns16_3 ns16_4 1.152
ln16s2 ns16_3 ns16_4 2.4446e-11
rn16s3 ns16_4 n17 3.118
ln16s3 ns16_4 n17 1.3233e-11
rn17 n17 ns17_0 0.1789
ln17 ns17_0 ns17_1 2.5e-10
rn17s0 ns17_1 ns17_2 0.24951
ln17s0 ns17_1 ns17_2 1.3237e-10
rn17s1 ns17_2 ns17_3 0.52837
ln17s1 ns17_2 ns17_3 5.6062e-11
rn17s2 ns17_3 ns17_4 1.152
ln17s2 ns17_3 ns17_4 2.4446e-11
rn17s3 ns17_4 n18 3.118
ln17s3 ns17_4 n18 1.3233e-11
rn18 n18 ns18_0 0.1789
ln18 ns18_0 ns18_1 2.5e-10
rn18s0 ns18_1 ns18_2 0.24951
ln18s0 ns18_1 ns18_2 1.3237e-10
rn18s1 ns18_2 ns18_3 0.52837
ln18s1 ns18_2 ns18_3 5.6062e-11
rn18s2 ns18_3 ns18_4 1.152
ln18s2 ns18_3 ns18_4 2.4446e-11
rn18s3 ns18_4 n19 3.118
ln18s3 ns18_4 n19 1.3233e-11
rn19 n19 ns19_0 0.1789
ln19 ns19_0 ns19_1 2.5e-10
rn19s0 ns19_1 ns19_2 0.24951
ln19s0 ns19_1 ns19_2 1.3237e-10
rn19s1 ns19_2 ns19_3 0.52837
ln19s1 ns19_2 ns19_3 5.6062e-11
rn19s2 ns19_3 ns19_4 1.152
ln19s2 ns19_3 ns19_4 2.4446e-11
rn19s3 ns19_4 n20 3.118
ln19s3 ns19_4 n20 1.3233e-11
rn20 n20 ns20_0 0.1789
ln20 ns20_0 ns20_1 2.5e-10
rn20s0 ns20_1 ns20_2 0.24951
ln20s0 ns20_1 ns20_2 1.3237e-10
rn20s1 ns20_2 ns20_3 0.52837
ln20s1 ns20_2 ns20_3 5.6062e-11
rn20s2 ns20_3 ns20_4 1.152
ln20s2 ns20_3 ns20_4 2.4446e-11
rn20s3 ns20_4 n21 3.118
ln20s3 ns20_4 n21 1.3233e-11
rn21 n21 ns21_0 0.1789
ln21 ns21_0 ns21_1 2.5e-10
rn21s0 ns21_1 ns21_2 0.24951
ln21s0 ns21_1 ns21_2 1.3237e-10
rn21s1 ns21_2 ns21_3 0.52837
ln21s1 ns21_2 ns21_3 5.6062e-11
rn21s2 ns21_3 ns21_4 1.152
ln21s2 ns21_3 ns21_4 2.4446e-11
rn21s3 ns21_4 n22 3.118
ln21s3 ns21_4 n22 1.3233e-11
rn22 n22 ns22_0 0.1789
ln22 ns22_0 ns22_1 2.5e-10
rn22s0 ns22_1 ns22_2 0.24951
ln22s0 ns22_1 ns22_2 1.3237e-10
rn22s1 ns22_2 ns22_3 0.52837
ln22s1 ns22_2 ns22_3 5.6062e-11
rn22s2 ns22_3 ns22_4 1.152
ln22s2 ns22_3 ns22_4 2.4446e-11
rn22s3 ns22_4 n23 3.118
ln22s3 ns22_4 n23 1.3233e-11
rn23 n23 ns23_0 0.1789
ln23 ns23_0 ns23_1 2.5e-10
rn23s0 ns23_1 ns23_2 0.24951
ln23s0 ns23_1 ns23_2 1.3237e-10
rn23s1 ns23_2 ns23_3 0.52837
ln23s1 ns23_2 ns23_3 5.6062e-11
rn23s2 ns23_3 ns23_4 1.152
ln23s2 ns23_3 ns23_4 2.4446e-11
rn23s3 ns23_4 n24 3.118
ln23s3 ns23_4 n24 1.3233e-11
rn24 n24 ns24_0 0.1789
ln24 ns24_0 ns24_1 2.5e-10
rn24s0 ns24_1 ns24_2 0.24951
ln24s0 ns24_1 ns24_2 1.3237e-10
rn24s1 ns24_2 ns24_3 0.52837
ln24s1 ns24_2 ns24_3 5.6062e-11
rn24s2 ns24_3 ns24_4 1.152
ln24s2 ns24_3 ns24_4 2.4446e-11
rn24s3 ns24_4 n25 3.118
ln24s3 ns24_4 n25 1.3233e-11
rn25 n25 ns25_0 0.1789
ln25 ns25_0 ns25_1 2.5e-10
rn25s0 ns25_1 ns25_2 0.24951
ln25s0 ns25_1 ns25_2 1.3237e-10
rn25s1 ns25_2 ns25_3 0.52837
ln25s1 ns25_2 ns25_3 5.6062e-11
rn25s2 ns25_3 ns25_4 1.152
ln25s2 ns25_3 ns25_4 2.4446e-11
rn25s3 ns25_4 n26 3.118
ln25s3 ns25_4 n26 1.3233e-11
rn26 n26 ns26_0 0.1789
ln26 ns26_0 ns26_1 2.5e-10
rn26s0 ns26_1 ns26_2 0.24951
ln26s0 ns26_1 ns26_2 1.3237e-10
rn26s1 ns26_2 ns26_3 0.52837
ln26s1 ns26_2 ns26_3 5.6062e-11
rn26s2 ns26_3 ns26_4 1.152
ln26s2 ns26_3 ns26_4 2.4446e-11
rn26s3 ns26_4 n27 3.118
ln26s3 ns26_4 n27 1.3233e-11
rn27 n27 ns27_0 0.1789
ln27 ns27_0 ns27_1 2.5e-10
rn27s0 ns27_1 ns27_2 0.24951
ln27s0 ns27_1 ns27_2 1.3237e-10
rn27s1 ns27_2 ns27_3 0.52837
ln27s1 ns27_2 ns27_3 5.6062e-11
rn27s2 ns27_3 ns27_4 1.152
ln27s2 ns27_3 ns27_4 2.4446e-11
rn27s3 ns27_4 n28 3.118
ln27s3 ns27_4 n28 1.3233e-11
rn28 n28 ns28_0 0.1789
ln28 ns28_0 ns28_1 2.5e-10
rn28s0 ns28_1 ns28_2 0.24951
ln28s0 ns28_1 ns28_2 1.3237e-10
rn28s1 ns28_2 ns28_3 0.52837
ln28s1 ns28_2 ns28_3 5.6062e-11
rn28s2 ns28_3 ns28_4 1.152
ln28s2 ns28_3 ns28_4 2.4446e-11
rn28s3 ns28_4 n29 3.118
ln28s3 ns28_4 n29 1.3233e-11
rn29 n29 ns29_0 0.1789
ln29 ns29_0 ns29_1 2.5e-10
rn29s0 ns29_1 ns29_2 0.24951
ln29s0 ns29_1 ns29_2 1.3237e-10
rn29s1 ns29_2 ns29_3 0.52837
ln29s1 ns29_2 ns29_3 5.6062e-11
rn29s2 ns29_3 ns29_4 1.152
ln29s2 ns29_3 ns29_4 2.4446e-11
rn29s3 ns29_4 n30 3.118
ln29s3 ns29_4 n30 1.3233e-11
rn30 n30 ns30_0 0.1789
ln30 ns30_0 ns30_1 2.5e-10
rn30s0 ns30_1 ns30_2 0.24951
ln30s0 ns30_1 ns30_2 1.3237e-10
rn30s1 ns30_2 ns30_3 0.52837
ln30s1 ns30_2 ns30_3 5.6062e-11
rn30s2 ns30_3 ns30_4 1.152
ln30s2 ns30_3 ns30_4 2.4446e-11
rn30s3 ns30_4 n31 3.118
ln30s3 ns30_4 n31 1.3233e-11
rn31 n31 ns31_0 0.1789
ln31 ns31_0 ns31_1 2.5e-10
rn31s0 ns31_1 ns31_2 0.24951
ln31s0 ns31_1 ns31_2 1.3237e-10
rn31s1 ns31_2 ns31_3 0.52837
ln31s1 ns31_2 ns31_3 5.6062e-11
rn31s2 ns31_3 ns31_4 1.152
ln31s2 ns31_3 ns31_4 2.4446e-11
rn31s3 ns31_4 n32 3.118
ln31s3 ns31_4 n32 1.3233e-11
cn0 n0 0 5e-14
rn0d0 n0 nd0_0 37180
cn0d0 nd0_0 0 1.42685e-14
rn0d1 n0 nd0_1 4640.8
cn0d1 nd0_1 0 1.14315e-14
rn0d2 n0 nd0_2 373.76
cn0d2 nd0_2 0 1.41945e-14
cn1 n1 0 1e-13
rn1d0 n1 nd1_0 18590
cn1d0 nd1_0 0 2.8537e-14
rn1d1 n1 nd1_1 2320.4
cn1d1 nd1_1 0 2.2863e-14
rn1d2 n1 nd1_2 186.88
cn1d2 nd1_2 0 2.8389e-14
cn2 n2 0 1e-13
rn2d0 n2 nd2_0 18590
cn2d0 nd2_0 0 2.8537e-14
rn2d1 n2 nd2_1 2320.4
cn2d1 nd2_1 0 2.2863e-14
rn2d2 n2 nd2_2 186.88
cn2d2 nd2_2 0 2.8389e-14
cn3 n3 0 1e-13
rn3d0 n3 nd3_0 18590
cn3d0 nd3_0 0 2.8537e-14
rn3d1 n3 nd3_1 2320.4
cn3d1 nd3_1 0 2.2863e-14
rn3d2 n3 nd3_2 186.88
cn3d2 nd3_2 0 2.8389e-14
cn4 n4 0 1e-13
rn4d0 n4 nd4_0 18590
cn4d0 nd4_0 0 2.8537e-14
rn4d1 n4 nd4_1 2320.4
cn4d1 nd4_1 0 2.2863e-14
rn4d2 n4 nd4_2 186.88
cn4d2 nd4_2 0 2.8389e-14
cn5 n5 0 1e-13
rn5d0 n5 nd5_0 18590
cn5d0 nd5_0 0 2.8537e-14
rn5d1 n5 nd5_1 2320.4
cn5d1 nd5_1 0 2.2863e-14
rn5d2 n5 nd5_2 186.88
cn5d2 nd5_2 0 2.8389e-14
cn6 n6 0 1e-13
rn6d0 n6 nd6_0 18590
cn6d0 nd6_0 0 2.8537e-14
rn6d1 n6 nd6_1 2320.4
cn6d1 nd6_1 0 2.2863e-14
rn6d2 n6 nd6_2 186.88
cn6d2 nd6_2 0 2.8389e-14
cn7 n7 0 1e-13
rn7d0 n7 nd7_0 18590
cn7d0 nd7_0 0 2.8537e-14
rn7d1 n7 nd7_1 2320.4
cn7d1 nd7_1 0 2.2863e-14
rn7d2 n7 nd7_2 186.88
cn7d2 nd7_2 0 2.8389e-14
cn8 n8 0 1e-13
rn8d0 n8 nd8_0 18590
cn8d0 nd8_0 0 2.8537e-14
rn8d1 n8 nd8_1 2320.4
cn8d1 nd8_1 0 2.2863e-14
rn8d2 n8 nd8_2 186.88
cn8d2 nd8_2 0 2.8389e-14
cn9 n9 0 1e-13
rn9d0 n9 nd9_0 18590
cn9d0 nd9_0 0 2.8537e-14
rn9d1 n9 nd9_1 2320.4
cn9d1 nd9_1 0 2.2863e-14
rn9d2 n9 nd9_2 186.88
cn9d2 nd9_2 0 2.8389e-14
cn10 n10 0 1e-13
rn10d0 n10 nd10_0 18590
cn10d0 nd10_0 0 2.8537e-14
rn10d1 n10 nd10_1 2320.4
cn10d1 nd10_1 0 2.2863e-14
rn10d2 n10 nd10_2 186.88
cn10d2 nd10_2 0 2.8389e-14
cn11 n11 0 1e-13
rn11d0 n11 nd11_0 18590
cn11d0 nd11_0 0 2.8537e-14
rn11d1 n11 nd11_1 2320.4
cn11d1 nd11_1 0 2.2863e-14
rn11d2 n11 nd11_2 186.88
cn11d2 nd11_2 0 2.8389e-14
cn12 n12 0 1e-13
rn12d0 n12 nd12_0 18590
cn12d0 nd12_0 0 2.8537e-14
rn12d1 n12 nd12_1 2320.4
cn12d1 nd12_1 0 2.2863e-14
rn12d2 n12 nd12_2 186.88
cn12d2 nd12_2 0 2.8389e-14
cn13 n13 0 1e-13
rn13d0 n13 nd13_0 18590
cn13d0 nd13_0 0 2.8537e-14
rn13d1 n13 nd13_1 2320.4
cn13d1 nd13_1 0 2.2863e-14
rn13d2 n13 nd13_2 186.88
cn13d2 nd13_2 0 2.8389e-14
cn14 n14 0 1e-13
rn14d0 n14 nd14_0 18590
cn14d0 nd14_0 0 2.8537e-14
rn14d1 n14 nd14_1 2320.4
cn14d1 nd14_1 0 2.2863e-14
rn14d2 n14 nd14_2 186.88
cn14d2 nd14_2 0 2.8389e-14
cn15 n15 0 1e-13
rn15d0 n15 nd15_0 18590
cn15d0 nd15_0 0 2.8537e-14
rn15d1 n15 nd15_1 2320.4
cn15d1 nd15_1 0 2.2863e-14
rn15d2 n15 nd15_2 186.88
cn15d2 nd15_2 0 2.8389e-14
cn16 n16 0 1e-13
rn16d0 n16 nd16_0 18590
cn16d0 nd16_0 0 2.8537e-14
rn16d1 n16 nd16_1 2320.4
cn16d1 nd16_1 0 2.2863e-14
rn16d2 n16 nd16_2 186.88
cn16d2 nd16_2 0 2.8389e-14
cn17 n17 0 1e-13
rn17d0 n17 nd17_0 18590
cn17d0 nd17_0 0 2.8537e-14
rn17d1 n17 nd17_1 2320.4
cn17d1 nd17_1 0 2.2863e-14
rn17d2 n17 nd17_2 186.88
cn17d2 nd17_2 0 2.8389e-14
cn18 n18 0 1e-13
rn18d0 n18 nd18_0 18590
cn18d0 nd18_0 0 2.8537e-14
rn18d1 n18 nd18_1 2320.4
cn18d1 nd18_1 0 2.2863e-14
rn18d2 n18 nd18_2 186.88
cn18d2 nd18_2 0 2.8389e-14
cn19 n19 0 1e-13
rn19d0 n19 nd19_0 18590
cn19d0 nd19_0 0 2.8537e-14
rn19d1 n19 nd19_1 2320.4
cn19d1 nd19_1 0 2.2863e-14
rn19d2 n19 nd19_2 186.88
cn19d2 nd19_2 0 2.8389e-14
cn20 n20 0 1e-13
rn20d0 n20 nd20_0 18590
cn20d0 nd20_0 0 2.8537e-14
rn20d1 n20 nd20_1 2320.4
cn20d1 nd20_1 0 2.2863e-14
rn20d2 n20 nd20_2 186.88
cn20d2 nd20_2 0 2.8389e-14
cn21 n21 0 1e-13
rn21d0 n21 nd21_0 18590
cn21d0 nd21_0 0 2.8537e-14
rn21d1 n21 nd21_1 2320.4
cn21d1 nd21_1 0 2.2863e-14
rn21d2 n21 nd21_2 186.88
cn21d2 nd21_2 0 2.8389e-14
cn22 n22 0 1e-13
rn22d0 n22 nd22_0 18590
cn22d0 nd22_0 0 2.8537e-14
rn22d1 n22 nd22_1 2320.4
cn22d1 nd22_1 0 2.2863e-14
rn22d2 n22 nd22_2 186.88
cn22d2 nd22_2 0 2.8389e-14
cn23 n23 0 1e-13
rn23d0 n23 nd23_0 18590
cn23d0 nd23_0 0 2.8537e-14
rn23d1 n23 nd23_1 2320.4
cn23d1 nd23_1 0 2.2863e-14
rn23d2 n23 nd23_2 186.88
cn23d2 nd23_2 0 2.8389e-14
cn24 n24 0 1e-13
rn24d0 n24 nd24_0 18590
cn24d0 nd24_0 0 2.8537e-14
rn24d1 n24 nd24_1 2320.4
cn24d1 nd24_1 0 2.2863e-14
rn24d2 n24 nd24_2 186.88
cn24d2 nd24_2 0 2.8389e-14
cn25 n25 0 1e-13
rn25d0 n25 nd25_0 18590
cn25d0 nd25_0 0 2.8537e-14
rn25d1 n25 nd25_1 2320.4
cn25d1 nd25_1 0 2.2863e-14
rn25d2 n25 nd25_2 186.88
cn25d2 nd25_2 0 2.8389e-14
cn26 n26 0 1e-13
rn26d0 n26 nd26_0 18590
cn26d0 nd26_0 0 2.8537e-14
rn26d1 n26 nd26_1 2320.4
cn26d1 nd26_1 0 2.2863e-14
rn26d2 n26 nd26_2 186.88
cn26d2 nd26_2 0 2.8389e-14
cn27 n27 0 1e-13
rn27d0 n27 nd27_0 18590
cn27d0 nd27_0 0 2.8537e-14
rn27d1 n27 nd27_1 2320.4
cn27d1 nd27_1 0 2.2863e-14
rn27d2 n27 nd27_2 186.88
cn27d2 nd27_2 0 2.8389e-14
cn28 n28 0 1e-13
rn28d0 n28 nd28_0 18590
cn28d0 nd28_0 0 2.8537e-14
rn28d1 n28 nd28_1 2320.4
cn28d1 nd28_1 0 2.2863e-14
rn28d2 n28 nd28_2 186.88
cn28d2 nd28_2 0 2.8389e-14
cn29 n29 0 1e-13
rn29d0 n29 nd29_0 18590
cn29d0 nd29_0 0 2.8537e-14
rn29d1 n29 nd29_1 2320.4
cn29d1 nd29_1 0 2.2863e-14
rn29d2 n29 nd29_2 186.88
cn29d2 nd29_2 0 2.8389e-14
cn30 n30 0 1e-13
rn30d0 n30 nd30_0 18590
cn30d0 nd30_0 0 2.8537e-14
rn30d1 n30 nd30_1 2320.4
cn30d1 nd30_1 0 2.2863e-14
rn30d2 n30 nd30_2 186.88
cn30d2 nd30_2 0 2.8389e-14
cn31 n31 0 1e-13
rn31d0 n31 nd31_0 18590
cn31d0 nd31_0 0 2.8537e-14
rn31d1 n31 nd31_1 2320.4
cn31d1 nd31_1 0 2.2863e-14
rn31d2 n31 nd31_2 186.88
cn31d2 nd31_2 0 2.8389e-14
cn32 n32 0 5e-14
rn32d0 n32 nd32_0 37180
cn32d0 nd32_0 0 1.42685e-14
rn32d1 n32 nd32_1 4640.8
cn32d1 nd32_1 0 1.14315e-14
rn32d2 n32 nd32_2 373.76
cn32d2 nd32_2 0 1.41945e-14
.ends channel
