# sha256 of the Magic script of every one-row pair of the sweep, from the unit geometry
# in tests/cases/units. The one-row layout must not move when other patterns change.

pair_n_min = "1539264882fa49f822c6f5d37b4e58f3ccda198912c2d20cd7f5da09009a27f9"
pair_n_w1_l0p5_nf2 = "1d2075aee6e56b9aee42c9a91fde1bb19be0189177e4a4851fd90bb70cdd7c6d"
pair_n_w2_l1_nf4_u4 = "6a545b9e7c4c656f14564b9a7fbaaa9211af41d5e26126773510ff290e04ffd5"
pair_n_w1_l4 = "9f356d433766638ee5a0c2584e0773b7d2268eb599ecbeaebe697cfd2ae4c9c7"
pair_p_min = "c7462fc8ea409a0cf2ded46dbfe5c3a7118073029b8537bd18d9dd7adce4399c"
pair_p_w2_l0p5_nf2 = "76823f940da7fa712fe43bf0f83155802e9a621c0c2431f069c16965a0b4acc6"
pair_p_w5_l1_nf5_u4 = "8522a5944206299c065c08023b59675bc64722b4601849f2ee41734c880b5cfa"
pair_n_min_ring = "bf6e6de0497af5e86a64c4b356cb6413cd9205d3aee226ff145bec9b06430a75"
pair_n_w2_l1_nf4_u4_ring = "ce303e2f04f7801df159c64432686ed8e1d049276d71ec05fe30f000e17f6b19"
pair_p_min_ring = "0c48db120d3067206d1328c76512027f1c82547d43b4139373206ad7e99f5718"
pair_p_w5_l1_nf5_u4_ring = "1156cd86759de21c86d232dc784fc2e6da8152b0efeb5b431fdd5a3adbff14f8"
