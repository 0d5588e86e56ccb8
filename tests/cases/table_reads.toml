# reads of the gm/ID tables by the reader of commit 395fa8c, each value as float.hex or the error it raised;
# held names the quantities read again as if the tables held them as they are and not in their logarithm
key = "6962438b11d77b16"
held = ["gm", "sid"]

[[read]]
corner = "tt"
device = { kind = "nmos", length = 2.0, width = 4.0, fingers = 1 }
bias = { vgs = 0.455, vds = 0.85, vsb = 0.0 }
values = { ids = "0x1.2c12dc66f6cd9p-29", gm = "0x1.0927150ec91e8p-24", gds = "0x1.2fa84fcbc3f96p-33", gmb = "0x1.6aa7083e2c231p-26", vth = "0x1.2b87cfccccccdp-1", vdss = "0x1.a0dfa0cccccccp-4", cgg = "0x1.3e9faaffffffap-49", cdg = "0x1.2019279999939p-54", cjd = "0x1.40465c0000000p-52", sid = "0x1.c6a3e9a826114p-91", sfl = "0x1.036aa02c92b3ap-80" }
held = { gm = "-0x1.099b62b3d9b3ap+4", sid = "-0x1.f40449957c7f2p+5" }

[[read]]
corner = "tt"
device = { kind = "nmos", length = 2.0, width = 4.0, fingers = 1 }
bias = { vgs = 1.205, vds = 1.25, vsb = 0.5 }
values = { ids = "0x1.66973fbf38608p-18", gm = "0x1.86320db4508dcp-16", gds = "0x1.30bb8d6070188p-23", gmb = "0x1.87609a75766b2p-18", vth = "0x1.7262af0000000p-1", vdss = "0x1.7fea77ffffff2p-2", cgg = "0x1.a59716ffffffep-48", cdg = "0x1.2afab5ffffffep-49", cjd = "0x1.1d12960000000p-52", sid = "0x1.7a6abe33077a7p-82", sfl = "0x1.515206ca6bac2p-63" }
held = { gm = "-0x1.556780387150cp+3", sid = "-0x1.c393f796acafap+5" }

[[read]]
corner = "tt"
device = { kind = "nmos", length = 2.0, width = 4.0, fingers = 1 }
bias = { vgs = 0.705, vds = 0.62, vsb = 0.73 }
values = { ids = "0x1.fdb4272ca186cp-28", gm = "0x1.d0c25750c77f8p-23", gds = "0x1.62db9f4966637p-31", gmb = "0x1.c49ba9897e399p-25", vth = "0x1.8ccb9a4521070p-1", vdss = "0x1.a6d8210657c58p-4", cgg = "0x1.3007b248fe46ap-49", cdg = "0x1.d30e130dd340ap-53", cjd = "0x1.2ae57ae1f6716p-52", sid = "0x1.74c7d1a058469p-89", sfl = "0x1.82fe88151ebf9p-77" }
held = { gm = "-0x1.eb12e07b72b67p+3", sid = "-0x1.ea83ad60da129p+5" }

[[read]]
corner = "tt"
device = { kind = "nmos", length = 2.0, width = 4.0, fingers = 1 }
bias = { vgs = 3.25, vds = 2.9, vsb = 1.5 }
values = { ids = "0x1.0b51af999998ap-13", gm = "0x1.8a160c6666661p-14", gds = "0x1.afaf2c6bf6022p-20", gmb = "0x1.73b5a06666660p-16", vth = "0x1.e8b0d06666666p-1", vdss = "0x1.a77ae7999998fp+0", cgg = "0x1.d009f8ccccccbp-48", cdg = "0x1.6c41ceccccccap-49", cjd = "0x1.da0b6c6666666p-53", sid = "0x1.d4b7b93333349p-80", sfl = "0x1.a94482ccccccdp-58" }
held = { gm = "-0x1.28ba0315dd887p+3", sid = "-0x1.b6c6900912c88p+5" }

[[read]]
corner = "tt"
device = { kind = "nmos", length = 2.0, width = 4.0, fingers = 1 }
bias = { vgs = 0.02, vds = 0.3, vsb = 1.2 }
values = { ids = "0x1.4310e6186bdcfp-63", gm = "0x1.34e41b48ff47cp-58", gds = "0x1.a2994ed1fbac7p-52", gmb = "0x1.41279452f818ep-60", vth = "0x1.bd29cc76c8b43p-1", vdss = "0x1.9e726c0000000p-4", cgg = "0x1.ed59774c825ebp-50", cdg = "0x1.f4bbc187a582fp-87", cjd = "0x1.2578b1999999ap-52", sid = "0x1.f12938875f283p-125", sfl = "0x1.64ba4b7574e7fp-148" }
held = { gm = "-0x1.401e284ee5886p+5", sid = "-0x1.57eb2c44cc0c2p+6" }

[[read]]
corner = "tt"
device = { kind = "nmos", length = 2.0, width = 4.0, fingers = 1 }
bias = { vgs = 1.655, vds = 0.05, vsb = 0.0 }
values = { ids = "0x1.f7bb38ef9162fp-19", gm = "0x1.f932d144fa8dbp-19", gds = "0x1.2fa9e8c23f2acp-14", gmb = "0x1.9066a710fb572p-20", vth = "0x1.3043510000000p-1", vdss = "0x1.7aa43bffffff6p-1", cgg = "0x1.2870320000000p-47", cdg = "0x1.215aff0000000p-48", cjd = "0x1.80d3b20000000p-52", sid = "0x1.849ce1c482752p-80", sfl = "0x1.03ea41dcb2ed7p-67" }
held = { gm = "-0x1.8fae438b9961cp+3", sid = "-0x1.b84662eb92384p+5" }

[[read]]
corner = "tt"
device = { kind = "nmos", length = 2.0, width = 4.0, fingers = 1 }
bias = { vgs = 0.0, vds = 0.6, vsb = 1.5 }
values = { ids = "0x1.139a1dfffffc3p-67", gm = "0x1.0c4b6dfffffe7p-62", gds = "0x1.737596000000bp-51", gmb = "0x1.016d33fffffccp-64", vth = "0x1.dacb760000000p-1", vdss = "0x1.9e726c0000000p-4", cgg = "0x1.d07e960000001p-50", cdg = "0x1.23b25ffffffd9p-92", cjd = "0x1.13a32e0000000p-52", sid = "0x1.a7e95ffffffd5p-129", sfl = "0x1.000000000001dp-149" }
held = { gm = "-0x1.576cfcf2606d3p+5", sid = "-0x1.63a584a07d65fp+6" }

[[read]]
corner = "tt"
device = { kind = "nmos", length = 2.0, width = 4.0, fingers = 1 }
bias = { vgs = 0.01, vds = 0.75, vsb = 1.25 }
values = { ids = "0x1.4f1b673a5470ap-64", gm = "0x1.40e4a9aa9626dp-59", gds = "0x1.4c0acd7b2a8c7p-51", gmb = "0x1.4a170acf577b9p-61", vth = "0x1.c19d41c000000p-1", vdss = "0x1.9e726c0000000p-4", cgg = "0x1.ea12a5c87a36ap-50", cdg = "0x1.49ac8d9f2360cp-87", cjd = "0x1.168dd10000000p-52", sid = "0x1.01b6b238f94ecp-125", sfl = "0x1.1ddbbe3f56ed7p-149" }
held = { gm = "-0x1.455ba74d45e6cp+5", sid = "-0x1.5a8c01e0016fbp+6" }

[[read]]
corner = "tt"
device = { kind = "nmos", length = 2.0, width = 4.0, fingers = 1 }
bias = { vgs = 3.3, vds = 0.6, vsb = 0.0 }
values = { ids = "0x1.61de000000002p-14", gm = "0x1.54ebdc0000006p-16", gds = "0x1.f4767dfffffecp-14", gmb = "0x1.ad85d5ffffffbp-17", vth = "0x1.351ab5fffffffp-1", vdss = "0x1.cb25adffffff6p+0", cgg = "0x1.2d85b20000000p-47", cdg = "0x1.275ddc0000000p-48", cjd = "0x1.4e81a40000000p-52", sid = "0x1.6f2ed9fffffebp-79", sfl = "0x1.4afe49fffffffp-60" }
held = { gm = "-0x1.59b963ce74a31p+3", sid = "-0x1.b32efd6d154ebp+5" }

[[read]]
corner = "tt"
device = { kind = "nmos", length = 2.0, width = 4.0, fingers = 1 }
bias = { vgs = 3.3, vds = 1.7, vsb = 1.0 }
values = { ids = "0x1.1a5579333332ep-13", gm = "0x1.478fad99999a0p-14", gds = "0x1.37738ac8b2f9ep-16", gmb = "0x1.6c44af333332fp-16", vth = "0x1.b5e028cccccccp-1", vdss = "0x1.bad752cccccc2p+0", cgg = "0x1.01210f9999998p-47", cdg = "0x1.c05a39ffffffbp-49", cjd = "0x1.06aebb999999ap-52", sid = "0x1.0a339b99999a7p-79", sfl = "0x1.6a441ccccccd0p-58" }
held = { gm = "-0x1.2ece915ec3426p+3", sid = "-0x1.b5c22f3e75a04p+5" }

[[read]]
corner = "tt"
device = { kind = "pmos", length = 0.8, width = 10.0, fingers = 2 }
bias = { vgs = 0.455, vds = 0.85, vsb = 0.0 }
values = { ids = "0x1.1d8b1ed3be44ap-30", gm = "0x1.c1d5ab5447312p-26", gds = "0x1.34f8c9406d338p-35", gmb = "0x1.d4a5edc81dcf8p-27", vth = "0x1.50b6c56666666p-1", vdss = "0x1.9f3bbf999999ap-4", cgg = "0x1.58312f999999ap-50", cdg = "0x1.359d8333332d2p-57", cjd = "0x1.50a6accccccccp-53", sid = "0x1.b50c5f06330bfp-92", sfl = "0x1.fbf1529e36a70p-82" }
held = { gm = "-0x1.175482cea70d2p+4", sid = "-0x1.f9e0a14a8d5b2p+5" }

[[read]]
corner = "tt"
device = { kind = "pmos", length = 0.8, width = 10.0, fingers = 2 }
bias = { vgs = 1.205, vds = 1.25, vsb = 0.5 }
values = { ids = "0x1.45a4dbee58ce0p-19", gm = "0x1.b1e646e12fd7fp-17", gds = "0x1.3ed3bc5ac101bp-25", gmb = "0x1.5c3a32454538cp-18", vth = "0x1.be681c0000000p-1", vdss = "0x1.14d626ffffff4p-2", cgg = "0x1.5ff9c2ffffffep-49", cdg = "0x1.c44cbeffffffcp-51", cjd = "0x1.2023b80000000p-53", sid = "0x1.eb645612e7eedp-83", sfl = "0x1.781fd90bc41f8p-62" }
held = { gm = "-0x1.68300f0120da9p+3", sid = "-0x1.c70880844f50ep+5" }

[[read]]
corner = "tt"
device = { kind = "pmos", length = 0.8, width = 10.0, fingers = 2 }
bias = { vgs = 0.705, vds = 0.62, vsb = 0.73 }
values = { ids = "0x1.313a67b05cdd5p-33", gm = "0x1.08c11d04cba1ap-28", gds = "0x1.215a9e8e91f56p-37", gmb = "0x1.9d82d86fad69ep-30", vth = "0x1.e4e6557e79902p-1", vdss = "0x1.9e924b7461dc1p-4", cgg = "0x1.1c1eac30a60eep-50", cdg = "0x1.921da3a455977p-60", cjd = "0x1.33118fcac0832p-53", sid = "0x1.d528986d6b928p-95", sfl = "0x1.5deec7a2a19d1p-87" }
held = { gm = "-0x1.35fdf44602a6dp+4", sid = "-0x1.04f90f7c07341p+6" }

[[read]]
corner = "tt"
device = { kind = "pmos", length = 0.8, width = 10.0, fingers = 2 }
bias = { vgs = 3.25, vds = 2.9, vsb = 1.5 }
values = { ids = "0x1.11f9ddffffff5p-14", gm = "0x1.d48eec6666652p-15", gds = "0x1.08523bb8fe5e5p-20", gmb = "0x1.5befb59999989p-16", vth = "0x1.3ed0473333332p+0", vdss = "0x1.677716666665cp+0", cgg = "0x1.753adacccccccp-49", cdg = "0x1.078a506666664p-50", cjd = "0x1.c10fc0ccccccdp-54", sid = "0x1.2990bbfffffe1p-80", sfl = "0x1.20655a666666ep-54" }
held = { gm = "-0x1.395e4b998d520p+3", sid = "-0x1.ba691968442c5p+5" }

[[read]]
corner = "tt"
device = { kind = "pmos", length = 0.8, width = 10.0, fingers = 2 }
bias = { vgs = 0.02, vds = 0.3, vsb = 1.2 }
values = { ids = "0x1.7a59ec777cd93p-68", gm = "0x1.42f381b8006c6p-63", gds = "0x1.e318c78d1598dp-53", gmb = "0x1.0b56216c32440p-64", vth = "0x1.16a658a9fbe77p+0", vdss = "0x1.9e726c0000000p-4", cgg = "0x1.26418cde2d1bdp-50", cdg = "0x1.198d3c967c7a9p-94", cjd = "0x1.2b9f3c0000000p-53", sid = "0x1.235c07d3690c2p-129", sfl = "0x1.000000000001dp-149" }
held = { gm = "-0x1.5b7cd29e4534ap+5", sid = "-0x1.65257c01697b0p+6" }

[[read]]
corner = "tt"
device = { kind = "pmos", length = 0.8, width = 10.0, fingers = 2 }
bias = { vgs = 1.655, vds = 0.05, vsb = 0.0 }
values = { ids = "0x1.57406cc4dd998p-19", gm = "0x1.27622977cf829p-19", gds = "0x1.9d9bf02cdf183p-15", gmb = "0x1.8a02b9e8afca0p-20", vth = "0x1.59c3880000000p-1", vdss = "0x1.49130dffffff6p-1", cgg = "0x1.e647a10000000p-49", cdg = "0x1.d36d3b0000000p-50", cjd = "0x1.ac909e0000000p-53", sid = "0x1.07f52d0e2214ep-80", sfl = "0x1.e8f55cc14acd3p-64" }
held = { gm = "-0x1.a0dab902e56e2p+3", sid = "-0x1.bb5e8aaef8b86p+5" }

[[read]]
corner = "tt"
device = { kind = "pmos", length = 0.8, width = 10.0, fingers = 2 }
bias = { vgs = 0.0, vds = 0.6, vsb = 1.5 }
values = { ids = "0x1.f14905fffffaep-74", gm = "0x1.6220bdfffff9fp-69", gds = "0x1.cdef4bffffff4p-53", gmb = "0x1.2d23c1fffffbep-70", vth = "0x1.2dc9720000000p+0", vdss = "0x1.9e726c0000000p-4", cgg = "0x1.18e4400000001p-50", cdg = "0x1.4b53adfffffd7p-100", cjd = "0x1.1363480000000p-53", sid = "0x1.7e7bfffffffacp-135", sfl = "0x1.000000000001dp-149" }
held = { gm = "-0x1.7c057a57f605fp+5", sid = "-0x1.74b18506b74eap+6" }

[[read]]
corner = "tt"
device = { kind = "pmos", length = 0.8, width = 10.0, fingers = 2 }
bias = { vgs = 0.01, vds = 0.75, vsb = 1.25 }
values = { ids = "0x1.54f0894d16cb3p-69", gm = "0x1.dbe692544aac8p-65", gds = "0x1.d16f550652498p-53", gmb = "0x1.ba95b9c3ea74dp-66", vth = "0x1.1a52316000000p+0", vdss = "0x1.9e726c0000000p-4", cgg = "0x1.2476a1aaf9863p-50", cdg = "0x1.fd25f7e7f16cfp-96", cjd = "0x1.1758530000000p-53", sid = "0x1.06369b3de943cp-130", sfl = "0x1.000000000001dp-149" }
held = { gm = "-0x1.6379ed7fb0ccap+5", sid = "-0x1.6857323e27de0p+6" }

[[read]]
corner = "tt"
device = { kind = "pmos", length = 0.8, width = 10.0, fingers = 2 }
bias = { vgs = 3.3, vds = 0.6, vsb = 0.0 }
values = { ids = "0x1.c76aebffffffbp-15", gm = "0x1.14dd03ffffffcp-16", gds = "0x1.379417ffffff5p-14", gmb = "0x1.b8f2e3fffffffp-17", vth = "0x1.65422ffffffffp-1", vdss = "0x1.a9d235ffffff6p+0", cgg = "0x1.e8ffe20000000p-49", cdg = "0x1.d714520000000p-50", cjd = "0x1.6497460000000p-53", sid = "0x1.dcded2000001cp-80", sfl = "0x1.35c15bffffff6p-55" }
held = { gm = "-0x1.60625f39f9394p+3", sid = "-0x1.b6a33d80a5cc5p+5" }

[[read]]
corner = "tt"
device = { kind = "pmos", length = 0.8, width = 10.0, fingers = 2 }
bias = { vgs = 3.3, vds = 1.7, vsb = 1.0 }
values = { ids = "0x1.38395f999998fp-14", gm = "0x1.a69f8b3333333p-15", gds = "0x1.3270a7d1f7089p-17", gmb = "0x1.674d013333333p-16", vth = "0x1.166af6cccccccp+0", vdss = "0x1.84c712cccccc3p+0", cgg = "0x1.9a26ccccccccap-49", cdg = "0x1.4aa0826666661p-50", cjd = "0x1.02172e6666666p-53", sid = "0x1.5294daccccce3p-80", sfl = "0x1.57d3206666644p-54" }
held = { gm = "-0x1.3cc3eac688330p+3", sid = "-0x1.b960b0d31e9e0p+5" }

[[read]]
corner = "tt"
device = { kind = "pmos", length = 8.0, width = 2.5, fingers = 1 }
bias = { vgs = 0.455, vds = 0.85, vsb = 0.0 }
values = { ids = "0x1.dfdf76efb780cp-35", gm = "0x1.778224106d858p-30", gds = "0x1.49607d695b44bp-43", gmb = "0x1.936604e79a73cp-31", vth = "0x1.5d6593a3d70a3p-1", vdss = "0x1.9ee1a7e147ae2p-4", cgg = "0x1.c8a5eff5c28f7p-47", cdg = "0x1.cc2654b851e28p-55", cjd = "0x1.489f6ae147ae1p-52", sid = "0x1.7008c6cade995p-96", sfl = "0x1.cb68bab30a3f5p-94" }
held = { gm = "-0x1.4694bc12251f3p+4", sid = "-0x1.08b76e0c1e366p+6" }

[[read]]
corner = "tt"
device = { kind = "pmos", length = 8.0, width = 2.5, fingers = 1 }
bias = { vgs = 1.205, vds = 1.25, vsb = 0.5 }
values = { ids = "0x1.9213bf4d16dabp-23", gm = "0x1.1f2f869c1edb3p-20", gds = "0x1.a783d45afbb25p-32", gmb = "0x1.d768718945c6bp-22", vth = "0x1.ccdd0c6666666p-1", vdss = "0x1.044423999998ep-2", cgg = "0x1.cdbb7e9999998p-46", cdg = "0x1.2a210eccccccap-47", cjd = "0x1.1ba21cccccccdp-52", sid = "0x1.44f5d5807c3dcp-86", sfl = "0x1.90a8e0e95b443p-73" }
held = { gm = "-0x1.b7ef8d52bb562p+3", sid = "-0x1.dafa205597a87p+5" }

[[read]]
corner = "tt"
device = { kind = "pmos", length = 8.0, width = 2.5, fingers = 1 }
bias = { vgs = 0.705, vds = 0.62, vsb = 0.73 }
values = { ids = "0x1.a2fbef871cc2bp-38", gm = "0x1.69acae6180021p-33", gds = "0x1.95577d6dfdfa3p-46", gmb = "0x1.20a420db0790ep-34", vth = "0x1.f365f5eb901a3p-1", vdss = "0x1.9e8133907ade3p-4", cgg = "0x1.79510f065cc62p-47", cdg = "0x1.f26122d9efe42p-58", cjd = "0x1.2d2d6c508dfeap-52", sid = "0x1.4219320a4ba86p-99", sfl = "0x1.a82a8ca47f0d0p-100" }
held = { gm = "-0x1.6873dfe217087p+4", sid = "-0x1.11914bec400c1p+6" }

[[read]]
corner = "tt"
device = { kind = "pmos", length = 8.0, width = 2.5, fingers = 1 }
bias = { vgs = 3.25, vds = 2.9, vsb = 1.5 }
values = { ids = "0x1.8a0e4bf0902bap-18", gm = "0x1.692ea77c7aba6p-18", gds = "0x1.1ef33b0ffc24dp-27", gmb = "0x1.17440908b9a29p-19", vth = "0x1.4847ed70a3d70p+0", vdss = "0x1.60ae8d70a3d66p+0", cgg = "0x1.e3870628f5c29p-46", cdg = "0x1.4f59d8147ae15p-47", cjd = "0x1.c13d3bae147aep-53", sid = "0x1.aff8d78e54d98p-84", sfl = "0x1.8a24780b77a4ep-65" }
held = { gm = "-0x1.843cfb878ae2ep+3", sid = "-0x1.cd9c0426efafep+5" }

[[read]]
corner = "tt"
device = { kind = "pmos", length = 8.0, width = 2.5, fingers = 1 }
bias = { vgs = 0.02, vds = 0.3, vsb = 1.2 }
values = { ids = "0x1.10c0a4f32488fp-72", gm = "0x1.cebacafae0019p-68", gds = "0x1.f248787eaa40fp-53", gmb = "0x1.87c028cabfba4p-69", vth = "0x1.1e2da01c432cbp+0", vdss = "0x1.9e726c0000000p-4", cgg = "0x1.87b7ebdf15bd0p-47", cdg = "0x1.6f7c1d5ea775ep-92", cjd = "0x1.2646311eb851fp-52", sid = "0x1.a383c1e8679f3p-134", sfl = "0x1.000000000001dp-149" }
held = { gm = "-0x1.74561a7f5566ap+5", sid = "-0x1.718d1bbd066e2p+6" }

[[read]]
corner = "tt"
device = { kind = "pmos", length = 8.0, width = 2.5, fingers = 1 }
bias = { vgs = 1.655, vds = 0.05, vsb = 0.0 }
values = { ids = "0x1.014dbbf4d4ca3p-22", gm = "0x1.ebce0be60284ep-23", gds = "0x1.34c5e9679cbf9p-18", gmb = "0x1.4b135d32e0dacp-23", vth = "0x1.660fe13333332p-1", vdss = "0x1.40b6b8ffffff6p-1", cgg = "0x1.3de7e49999999p-45", cdg = "0x1.3153c86666666p-46", cjd = "0x1.9e8389999999ap-52", sid = "0x1.8bb1a29f38ffap-84", sfl = "0x1.6835cfcad3d6dp-74" }
held = { gm = "-0x1.e9436cc016d84p+3", sid = "-0x1.ce4faaa6b6e0cp+5" }

[[read]]
corner = "tt"
device = { kind = "pmos", length = 8.0, width = 2.5, fingers = 1 }
bias = { vgs = 0.0, vds = 0.6, vsb = 1.5 }
values = { ids = "0x1.4c067eca35536p-78", gm = "0x1.880413073b1d9p-86", gds = "0x1.df48402f98ff2p-53", gmb = "0x1.ec646627ac093p-88", vth = "0x1.35be01999999ap+0", vdss = "0x1.9e726c0000000p-4", cgg = "0x1.75a0e40000000p-47", cdg = "0x1.94a9d4ccccc9cp-98", cjd = "0x1.0fd1740000000p-52", sid = "0x1.fecc8f3f6ba9ap-140", sfl = "0x1.000000000001dp-149" }
held = { gm = "-0x1.d979ec315c43cp+5", sid = "-0x1.816633a8a2af2p+6" }

[[read]]
corner = "tt"
device = { kind = "pmos", length = 8.0, width = 2.5, fingers = 1 }
bias = { vgs = 0.01, vds = 0.75, vsb = 1.25 }
values = { ids = "0x1.d8af13a4d6e28p-74", gm = "0x1.880413073b1d9p-86", gds = "0x1.e26f705d12cc4p-53", gmb = "0x1.ec646627ac093p-88", vth = "0x1.2223a23333334p+0", vdss = "0x1.9e726c0000000p-4", cgg = "0x1.855bb4bb70d4cp-47", cdg = "0x1.45c703b2a476bp-93", cjd = "0x1.137c00ccccccdp-52", sid = "0x1.6b824b6099b61p-135", sfl = "0x1.000000000001dp-149" }
held = { gm = "-0x1.d979ec315c43cp+5", sid = "-0x1.74e59fec0d72cp+6" }

[[read]]
corner = "tt"
device = { kind = "pmos", length = 8.0, width = 2.5, fingers = 1 }
bias = { vgs = 3.3, vds = 0.6, vsb = 0.0 }
values = { ids = "0x1.6fd462ee07349p-18", gm = "0x1.e7c8bbdff0613p-20", gds = "0x1.f4b3accc116d6p-18", gmb = "0x1.9b2e5023956bcp-20", vth = "0x1.71cf1b9999999p-1", vdss = "0x1.a50c639999991p+0", cgg = "0x1.3f89d4ccccccdp-45", cdg = "0x1.3470bd9999999p-46", cjd = "0x1.5b2890cccccccp-52", sid = "0x1.7d5d14b582f03p-83", sfl = "0x1.069554361f2a8p-65" }
held = { gm = "-0x1.a6fbe3815d50cp+3", sid = "-0x1.c90fa5a899209p+5" }

[[read]]
corner = "tt"
device = { kind = "pmos", length = 8.0, width = 2.5, fingers = 1 }
bias = { vgs = 3.3, vds = 1.7, vsb = 1.0 }
values = { ids = "0x1.e396cf3c44113p-18", gm = "0x1.73e238d18e2e3p-18", gds = "0x1.17ddcc2cbbdf4p-22", gmb = "0x1.41d75bc244985p-19", vth = "0x1.1e879ae147ae0p+0", vdss = "0x1.7ef14f851eb7ap+0", cgg = "0x1.fe881e8f5c28bp-46", cdg = "0x1.80485fd70a3cep-47", cjd = "0x1.ff91811eb851ep-53", sid = "0x1.ed905bff4dbdfp-84", sfl = "0x1.171a5cf1fa272p-64" }
held = { gm = "-0x1.8358dfea87098p+3", sid = "-0x1.cc8b0a9d1f30cp+5" }

[[read]]
corner = "fast_cold"
device = { kind = "nmos", length = 2.0, width = 4.0, fingers = 1 }
bias = { vgs = 0.455, vds = 0.85, vsb = 0.0 }
values = { ids = "0x1.0f0730363e362p-31", gm = "0x1.3f910a67e90f5p-26", gds = "0x1.613c26d091fd0p-35", gmb = "0x1.8cc9dbef078d6p-28", vth = "0x1.290e6f3333333p-1", vdss = "0x1.4297943333333p-4", cgg = "0x1.2c2a0c6666664p-49", cdg = "0x1.adc71299998d4p-56", cjd = "0x1.218800ccccccdp-52", sid = "0x1.9ea76ba356774p-93", sfl = "0x1.0cf29cf63d755p-84" }
held = { gm = "-0x1.1ccd2af26706bp+4", sid = "-0x1.ffd800b5a2e56p+5" }

[[read]]
corner = "fast_cold"
device = { kind = "nmos", length = 2.0, width = 4.0, fingers = 1 }
bias = { vgs = 1.205, vds = 1.25, vsb = 0.5 }
values = { ids = "0x1.e53c8c136074dp-18", gm = "0x1.102293985ade9p-15", gds = "0x1.a46372ea60414p-23", gmb = "0x1.00fe5363c0f68p-17", vth = "0x1.6b9f8b0000000p-1", vdss = "0x1.804adeffffff2p-2", cgg = "0x1.bc36d2fffffffp-48", cdg = "0x1.3ef5d4fffffffp-49", cjd = "0x1.0363fc0000000p-52", sid = "0x1.87314d338eec4p-82", sfl = "0x1.b54ac5b16ea6ap-63" }
held = { gm = "-0x1.4ac138c99b328p+3", sid = "-0x1.c34ff77d7d43ep+5" }

[[read]]
corner = "fast_cold"
device = { kind = "nmos", length = 2.0, width = 4.0, fingers = 1 }
bias = { vgs = 0.705, vds = 0.62, vsb = 0.73 }
values = { ids = "0x1.458c9015d2047p-28", gm = "0x1.866da3654dd65p-23", gds = "0x1.2688f16730801p-31", gmb = "0x1.6178f5c6db9e8p-25", vth = "0x1.8484565ff63b2p-1", vdss = "0x1.482947d9f7400p-4", cgg = "0x1.2e408ded3a16cp-49", cdg = "0x1.d1ab27c64d270p-53", cjd = "0x1.0f5048aec33e2p-52", sid = "0x1.dd3b7a12d8364p-90", sfl = "0x1.7fa4eb4e42310p-78" }
held = { gm = "-0x1.f0a699c8a4300p+3", sid = "-0x1.ee155f2c6f431p+5" }

[[read]]
corner = "fast_cold"
device = { kind = "nmos", length = 2.0, width = 4.0, fingers = 1 }
bias = { vgs = 3.25, vds = 2.9, vsb = 1.5 }
values = { ids = "0x1.998dfccccccbep-13", gm = "0x1.332c459999998p-13", gds = "0x1.234f907f62ac2p-19", gmb = "0x1.157110cccccc3p-15", vth = "0x1.dbe1a66666667p-1", vdss = "0x1.ac3878666665cp+0", cgg = "0x1.e7264f9999998p-48", cdg = "0x1.82cb12cccccccp-49", cjd = "0x1.b1d9186666666p-53", sid = "0x1.1107fccccccb5p-79", sfl = "0x1.60ebd06666667p-57" }
held = { gm = "-0x1.1a84cca5c2011p+3", sid = "-0x1.b58dc589328f0p+5" }

[[read]]
corner = "fast_cold"
device = { kind = "nmos", length = 2.0, width = 4.0, fingers = 1 }
bias = { vgs = 0.02, vds = 0.3, vsb = 1.2 }
values = { ids = "0x1.26f948e9929aap-74", gm = "0x1.7117bdeb09c8dp-69", gds = "0x1.460fcc135ea44p-56", gmb = "0x1.62d5fe9af2ff9p-71", vth = "0x1.b24d1a7ae147ap-1", vdss = "0x1.41eef1fffffffp-4", cgg = "0x1.e6a05149dd0ebp-50", cdg = "0x1.c72280fd8c49dp-97", cjd = "0x1.0aa5ba6666666p-52", sid = "0x1.c5c8701a1f24ep-136", sfl = "0x1.000000000001dp-149" }
held = { gm = "-0x1.7bb0b62b0d500p+5", sid = "-0x1.76c844ce8f0c3p+6" }

[[read]]
corner = "fast_cold"
device = { kind = "nmos", length = 2.0, width = 4.0, fingers = 1 }
bias = { vgs = 1.655, vds = 0.05, vsb = 0.0 }
values = { ids = "0x1.799188d08643bp-18", gm = "0x1.9921c0685f5e5p-18", gds = "0x1.c60276f3b94a4p-14", gmb = "0x1.388149d4e6c66p-19", vth = "0x1.2dc4810000000p-1", vdss = "0x1.7d3d24ffffff6p-1", cgg = "0x1.371d410000000p-47", cdg = "0x1.30afa90000000p-48", cjd = "0x1.5627c80000000p-52", sid = "0x1.c3b8d3a3d5690p-80", sfl = "0x1.a4af0413cf857p-67" }
held = { gm = "-0x1.803fcf374e43ep+3", sid = "-0x1.b712324afaf41p+5" }

[[read]]
corner = "fast_cold"
device = { kind = "nmos", length = 2.0, width = 4.0, fingers = 1 }
bias = { vgs = 0.0, vds = 0.6, vsb = 1.5 }
values = { ids = "0x1.014f65fffffb3p-79", gm = "0x1.46db71fffffadp-74", gds = "0x1.c07113ffffff1p-56", gmb = "0x1.23d70dfffffbap-76", vth = "0x1.ce6e500000000p-1", vdss = "0x1.41eef20000000p-4", cgg = "0x1.cbcbbe0000000p-50", cdg = "0x1.a25cb9fffffbap-104", cjd = "0x1.f64fa60000000p-53", sid = "0x1.8c00000000002p-141", sfl = "0x1.000000000001dp-149" }
held = { gm = "-0x1.98636bc59d6bcp+5", sid = "-0x1.8530a7f41fcb6p+6" }

[[read]]
corner = "fast_cold"
device = { kind = "nmos", length = 2.0, width = 4.0, fingers = 1 }
bias = { vgs = 0.01, vds = 0.75, vsb = 1.25 }
values = { ids = "0x1.02fa7251f837bp-75", gm = "0x1.448f6a0782a4dp-70", gds = "0x1.942bbd030924bp-56", gmb = "0x1.34bbf36ed434ap-72", vth = "0x1.b67f56c000000p-1", vdss = "0x1.41eef20000000p-4", cgg = "0x1.e35371810ff9ep-50", cdg = "0x1.083f120c4e94cp-97", cjd = "0x1.fb632c0000000p-53", sid = "0x1.8e5316756c89ap-137", sfl = "0x1.000000000001dp-149" }
held = { gm = "-0x1.82439a3ab11e2p+5", sid = "-0x1.7a1388244c766p+6" }

[[read]]
corner = "fast_cold"
device = { kind = "nmos", length = 2.0, width = 4.0, fingers = 1 }
bias = { vgs = 3.3, vds = 0.6, vsb = 0.0 }
values = { ids = "0x1.112bf3ffffffcp-13", gm = "0x1.f782f80000018p-16", gds = "0x1.81f5adfffffeep-13", gmb = "0x1.3d91300000004p-16", vth = "0x1.32946e0000000p-1", vdss = "0x1.cdcf27ffffff6p+0", cgg = "0x1.3ae8100000000p-47", cdg = "0x1.35132e0000000p-48", cjd = "0x1.2d740c0000000p-52", sid = "0x1.b79ebdfffffb4p-79", sfl = "0x1.1f01f20000033p-59" }
held = { gm = "-0x1.4d3ee0e0afe92p+3", sid = "-0x1.b1be3f19ff9f7p+5" }

[[read]]
corner = "fast_cold"
device = { kind = "nmos", length = 2.0, width = 4.0, fingers = 1 }
bias = { vgs = 3.3, vds = 1.7, vsb = 1.0 }
values = { ids = "0x1.b2245f9999986p-13", gm = "0x1.00564fcccccd0p-13", gds = "0x1.c31ab22c195d4p-16", gmb = "0x1.11f348ccccccfp-15", vth = "0x1.abb9accccccccp-1", vdss = "0x1.bec04ecccccc3p+0", cgg = "0x1.0dc2c73333331p-47", cdg = "0x1.da343bffffffap-49", cjd = "0x1.df81a6cccccccp-53", sid = "0x1.3a3a10cccccb3p-79", sfl = "0x1.30e1b4666665dp-57" }
held = { gm = "-0x1.2077b7261463ep+3", sid = "-0x1.b46eba508d60ep+5" }

[[read]]
corner = "fast_cold"
device = { kind = "pmos", length = 0.8, width = 10.0, fingers = 2 }
bias = { vgs = 0.455, vds = 0.85, vsb = 0.0 }
values = { ids = "0x1.22b23f709fb89p-33", gm = "0x1.30fbec64f175ep-28", gds = "0x1.8979e47b28643p-38", gmb = "0x1.24466771f39f1p-29", vth = "0x1.50c7660000000p-1", vdss = "0x1.420a350000000p-4", cgg = "0x1.517e733333333p-50", cdg = "0x1.c52c933333276p-60", cjd = "0x1.2eeb726666666p-53", sid = "0x1.bebce67adbec5p-95", sfl = "0x1.4a29bea2bc92ap-87" }
held = { gm = "-0x1.33ba95121a61dp+4", sid = "-0x1.052b36b09fc5cp+6" }

[[read]]
corner = "fast_cold"
device = { kind = "pmos", length = 0.8, width = 10.0, fingers = 2 }
bias = { vgs = 1.205, vds = 1.25, vsb = 0.5 }
values = { ids = "0x1.a8dc8d5776a42p-19", gm = "0x1.1fbef3af6c36cp-16", gds = "0x1.a46c8bbcbf025p-25", gmb = "0x1.b72bc47789b07p-18", vth = "0x1.b861810000000p-1", vdss = "0x1.0d36d1ffffff4p-2", cgg = "0x1.72b7c0fffffffp-49", cdg = "0x1.e65785ffffffdp-51", cjd = "0x1.0548e60000000p-53", sid = "0x1.f4e9e230b44a1p-83", sfl = "0x1.f41e08ec29c05p-62" }
held = { gm = "-0x1.5f268a14c8b34p+3", sid = "-0x1.c6e132987536ep+5" }

[[read]]
corner = "fast_cold"
device = { kind = "pmos", length = 0.8, width = 10.0, fingers = 2 }
bias = { vgs = 0.705, vds = 0.62, vsb = 0.73 }
values = { ids = "0x1.70e3f31c78e04p-36", gm = "0x1.a3ec6e6c83d39p-31", gds = "0x1.b4fd2119fb634p-40", gmb = "0x1.32cd9c586dde9p-32", vth = "0x1.dcb8d4f15d792p-1", vdss = "0x1.41f41c5116e56p-4", cgg = "0x1.1a6312fa91cfep-50", cdg = "0x1.5c74b65d331bap-62", cjd = "0x1.15a4329f0fb39p-53", sid = "0x1.1ba932dd15e55p-97", sfl = "0x1.39922e65091c5p-92" }
held = { gm = "-0x1.4fe1fe801dcdap+4", sid = "-0x1.0c87dd99efd15p+6" }

[[read]]
corner = "fast_cold"
device = { kind = "pmos", length = 0.8, width = 10.0, fingers = 2 }
bias = { vgs = 3.25, vds = 2.9, vsb = 1.5 }
values = { ids = "0x1.6417c8666664bp-14", gm = "0x1.2c98f5ffffffap-14", gds = "0x1.5be31557f174ap-20", gmb = "0x1.c24f993333320p-16", vth = "0x1.373fe93333333p+0", vdss = "0x1.6f45b5999998ep+0", cgg = "0x1.83df3ffffffffp-49", cdg = "0x1.142c646666665p-50", cjd = "0x1.9a2a83999999ap-54", sid = "0x1.2506c59999982p-80", sfl = "0x1.7345646666689p-54" }
held = { gm = "-0x1.3164608efba2cp+3", sid = "-0x1.ba88943e6064fp+5" }

[[read]]
corner = "fast_cold"
device = { kind = "pmos", length = 0.8, width = 10.0, fingers = 2 }
bias = { vgs = 0.02, vds = 0.3, vsb = 1.2 }
values = { ids = "0x1.8dffa313120f9p-81", gm = "0x1.abe0f4a054329p-76", gds = "0x1.de94ca82c75b7p-65", gmb = "0x1.48dc654e99e1dp-77", vth = "0x1.10b1904bc6a7ep+0", vdss = "0x1.41eef20000000p-4", cgg = "0x1.24d94bbef182ap-50", cdg = "0x1.b27ab912e37ecp-107", cjd = "0x1.0f39180000000p-53", sid = "0x1.316cc5e56ad92p-142", sfl = "0x1.000000000001dp-149" }
held = { gm = "-0x1.a152fde77c7f0p+5", sid = "-0x1.890061d3a8ea8p+6" }

[[read]]
corner = "fast_cold"
device = { kind = "pmos", length = 0.8, width = 10.0, fingers = 2 }
bias = { vgs = 1.655, vds = 0.05, vsb = 0.0 }
values = { ids = "0x1.c008553b4ad6ep-19", gm = "0x1.872a387ed7985p-19", gds = "0x1.0dc777baf9c86p-14", gmb = "0x1.05935aef3d471p-19", vth = "0x1.59bdae0000000p-1", vdss = "0x1.4961ebffffff6p-1", cgg = "0x1.fd20480000000p-49", cdg = "0x1.ebd101fffffffp-50", cjd = "0x1.79cb1e0000000p-53", sid = "0x1.0b5e3b26ee6b0p-80", sfl = "0x1.4071a5309bd4bp-63" }
held = { gm = "-0x1.97ddf57fc31dcp+3", sid = "-0x1.bb444031b74dfp+5" }

[[read]]
corner = "fast_cold"
device = { kind = "pmos", length = 0.8, width = 10.0, fingers = 2 }
bias = { vgs = 0.0, vds = 0.6, vsb = 1.5 }
values = { ids = "0x1.a14217fffffd4p-88", gm = "0x1.b3f8360000018p-90", gds = "0x1.5ef4660000017p-61", gmb = "0x1.c8d5760000010p-92", vth = "0x1.26b8100000000p+0", vdss = "0x1.41eef20000000p-4", cgg = "0x1.17de0c0000000p-50", cdg = "0x1.893395fffffc3p-114", cjd = "0x1.f44ac20000000p-54", sid = "0x1.000000000001dp-149", sfl = "0x1.000000000001dp-149" }
held = { gm = "-0x1.eece8b181649bp+5", sid = "-0x1.9d1d9fccf4770p+6" }

[[read]]
corner = "fast_cold"
device = { kind = "pmos", length = 0.8, width = 10.0, fingers = 2 }
bias = { vgs = 0.01, vds = 0.75, vsb = 1.25 }
values = { ids = "0x1.2493c441a536ap-82", gm = "0x1.b3f836000004ep-90", gds = "0x1.673911c4a768fp-58", gmb = "0x1.c8d5760000010p-92", vth = "0x1.142d3ac000000p+0", vdss = "0x1.41eef20000000p-4", cgg = "0x1.23194164b99d2p-50", cdg = "0x1.47f7c869787f4p-108", cjd = "0x1.fb2fe20000000p-54", sid = "0x1.c157464a97b24p-144", sfl = "0x1.000000000001dp-149" }
held = { gm = "-0x1.eece8b181649ap+5", sid = "-0x1.8d009a8d21640p+6" }

[[read]]
corner = "fast_cold"
device = { kind = "pmos", length = 0.8, width = 10.0, fingers = 2 }
bias = { vgs = 3.3, vds = 0.6, vsb = 0.0 }
values = { ids = "0x1.2a5355fffffffp-14", gm = "0x1.6af7960000001p-16", gds = "0x1.96bb03ffffff2p-14", gmb = "0x1.31bb2c0000001p-16", vth = "0x1.651dcffffffffp-1", vdss = "0x1.afa097ffffff6p+0", cgg = "0x1.fd7ee20000000p-49", cdg = "0x1.ec696e0000000p-50", cjd = "0x1.3faf9c0000000p-53", sid = "0x1.e4724e000000bp-80", sfl = "0x1.999e81fffffb5p-55" }
held = { gm = "-0x1.57b8131ab6696p+3", sid = "-0x1.b682f588ba3f7p+5" }

[[read]]
corner = "fast_cold"
device = { kind = "pmos", length = 0.8, width = 10.0, fingers = 2 }
bias = { vgs = 3.3, vds = 1.7, vsb = 1.0 }
values = { ids = "0x1.956998cccccb4p-14", gm = "0x1.0fc0cb3333338p-14", gds = "0x1.930393cf5ee50p-17", gmb = "0x1.d79335ffffff3p-16", vth = "0x1.10d7bccccccccp+0", vdss = "0x1.8bdd5b3333328p+0", cgg = "0x1.ac771b3333330p-49", cdg = "0x1.5d7e766666662p-50", cjd = "0x1.d5d7200000000p-54", sid = "0x1.5014899999996p-80", sfl = "0x1.badf6b33332f4p-54" }
held = { gm = "-0x1.34b7930afaf01p+3", sid = "-0x1.b96fe7859cdddp+5" }

[[read]]
corner = "fast_cold"
device = { kind = "pmos", length = 8.0, width = 2.5, fingers = 1 }
bias = { vgs = 0.455, vds = 0.85, vsb = 0.0 }
values = { ids = "0x1.2fddaf3c85f90p-38", gm = "0x1.3be77cab371c2p-33", gds = "0x1.a8973055b2627p-47", gmb = "0x1.38cefebd7dea7p-34", vth = "0x1.627d213333333p-1", vdss = "0x1.41f7b5cccccccp-4", cgg = "0x1.c26cb351eb853p-47", cdg = "0x1.8755257ae13d8p-58", cjd = "0x1.27d60c7ae147bp-52", sid = "0x1.d33d6ed507964p-100", sfl = "0x1.cc69422dc2760p-101" }
held = { gm = "-0x1.6a9e161d0fa91p+4", sid = "-0x1.12da2a73df1cdp+6" }

[[read]]
corner = "fast_cold"
device = { kind = "pmos", length = 8.0, width = 2.5, fingers = 1 }
bias = { vgs = 1.205, vds = 1.25, vsb = 0.5 }
values = { ids = "0x1.01b794f793e08p-22", gm = "0x1.8039da8ea4ecbp-20", gds = "0x1.10ca460696c2cp-31", gmb = "0x1.2c268893f2020p-21", vth = "0x1.cbac3cccccccep-1", vdss = "0x1.eba8d5cccccb4p-3", cgg = "0x1.e65769ffffffep-46", cdg = "0x1.4103b9ffffffep-47", cjd = "0x1.015038cccccccp-52", sid = "0x1.4f46abc7538ebp-86", sfl = "0x1.0a82c83cd6a4dp-72" }
held = { gm = "-0x1.ae9ed81b8eee8p+3", sid = "-0x1.daba1fac5db08p+5" }

[[read]]
corner = "fast_cold"
device = { kind = "pmos", length = 8.0, width = 2.5, fingers = 1 }
bias = { vgs = 0.705, vds = 0.62, vsb = 0.73 }
values = { ids = "0x1.2786c18b5b69ap-41", gm = "0x1.4e986d1f1ceffp-36", gds = "0x1.21ebeeb586747p-49", gmb = "0x1.f44c5a31f5ff7p-38", vth = "0x1.effd414307c04p-1", vdss = "0x1.41f0455a8f9e8p-4", cgg = "0x1.77c138dfe70b8p-47", cdg = "0x1.de879f5282f5cp-61", cjd = "0x1.1071afdf5e584p-52", sid = "0x1.c6860fc73e968p-103", sfl = "0x1.02c86b70ae3b8p-106" }
held = { gm = "-0x1.8af807572a2dep+4", sid = "-0x1.1b47c4e63dbfdp+6" }

[[read]]
corner = "fast_cold"
device = { kind = "pmos", length = 8.0, width = 2.5, fingers = 1 }
bias = { vgs = 3.25, vds = 2.9, vsb = 1.5 }
values = { ids = "0x1.faf89c0471776p-18", gm = "0x1.c1b7821fe64bbp-18", gds = "0x1.79148d4929c75p-27", gmb = "0x1.61864385299d0p-19", vth = "0x1.4308d23d70a3ep+0", vdss = "0x1.6713bee147ad8p+0", cgg = "0x1.f5696c28f5c29p-46", cdg = "0x1.5dcfb60000000p-47", cjd = "0x1.9a7123999999ap-53", sid = "0x1.a662d712a8c28p-84", sfl = "0x1.f2b871d8c9291p-65" }
held = { gm = "-0x1.7d39017e6a6b5p+3", sid = "-0x1.cdc9f9ba22231p+5" }

[[read]]
corner = "fast_cold"
device = { kind = "pmos", length = 8.0, width = 2.5, fingers = 1 }
bias = { vgs = 0.02, vds = 0.3, vsb = 1.2 }
values = { ids = "0x1.5493fcadccea1p-86", gm = "0x1.7da529ca933f4p-89", gds = "0x1.fdae59236751ap-65", gmb = "0x1.53ccc32e94667p-87", vth = "0x1.1a8ebc2617c1cp+0", vdss = "0x1.41eef20000000p-4", cgg = "0x1.86339cb4d71aep-47", cdg = "0x1.41cf80509f47bp-105", cjd = "0x1.0a81a170a3d71p-52", sid = "0x1.1aad122cd6037p-147", sfl = "0x1.000000000001dp-149" }
held = { gm = "-0x1.ea538732d40ccp+5", sid = "-0x1.972c8e4192672p+6" }

[[read]]
corner = "fast_cold"
device = { kind = "pmos", length = 8.0, width = 2.5, fingers = 1 }
bias = { vgs = 1.655, vds = 0.05, vsb = 0.0 }
values = { ids = "0x1.50e74398f0bdep-22", gm = "0x1.3b258ad5c250dp-22", gds = "0x1.9489d4f7deb82p-18", gmb = "0x1.af75ce7ef28b7p-23", vth = "0x1.6b146e6666666p-1", vdss = "0x1.3dd5bc666665cp-1", cgg = "0x1.4cb14d3333333p-45", cdg = "0x1.411f8ccccccccp-46", cjd = "0x1.6d664c6666666p-52", sid = "0x1.92150e288f998p-84", sfl = "0x1.ddeae356989c7p-74" }
held = { gm = "-0x1.e152f68dcd7dap+3", sid = "-0x1.ce2eddc795c54p+5" }

[[read]]
corner = "fast_cold"
device = { kind = "pmos", length = 8.0, width = 2.5, fingers = 1 }
bias = { vgs = 0.0, vds = 0.6, vsb = 1.5 }
values = { ids = "0x1.434efa76b614fp-93", gm = "0x1.052cb567c8eadp-95", gds = "0x1.61969aa63dde3p-61", gmb = "0x1.1616865d97470p-94", vth = "0x1.30fc24ccccccdp+0", vdss = "0x1.41eef20000000p-4", cgg = "0x1.749042ccccccep-47", cdg = "0x1.090093fffffd7p-112", cjd = "0x1.ee03a99999999p-53", sid = "0x1.000000000001dp-149", sfl = "0x1.000000000001dp-149" }
held = { gm = "-0x1.0750dd9608389p+6", sid = "-0x1.9d1d9fccf4770p+6" }

[[read]]
corner = "fast_cold"
device = { kind = "pmos", length = 8.0, width = 2.5, fingers = 1 }
bias = { vgs = 0.01, vds = 0.75, vsb = 1.25 }
values = { ids = "0x1.dc828f5cdd4fap-88", gm = "0x1.052cb567c8eadp-95", gds = "0x1.67a9381269f35p-58", gmb = "0x1.1616865d97470p-94", vth = "0x1.1e537aeccccccp+0", vdss = "0x1.41eef20000000p-4", cgg = "0x1.83e3701fe2e59p-47", cdg = "0x1.d5d479a9c5ff8p-107", cjd = "0x1.f464866666666p-53", sid = "0x1.cb92b1e1a7de9p-149", sfl = "0x1.000000000001dp-149" }
held = { gm = "-0x1.0750dd9608389p+6", sid = "-0x1.9ac675feda44ep+6" }

[[read]]
corner = "fast_cold"
device = { kind = "pmos", length = 8.0, width = 2.5, fingers = 1 }
bias = { vgs = 3.3, vds = 0.6, vsb = 0.0 }
values = { ids = "0x1.ce895f097a088p-18", gm = "0x1.17dccda634693p-19", gds = "0x1.3db94d14c6fecp-17", gmb = "0x1.05933c066981ap-19", vth = "0x1.76b9d6ccccccdp-1", vdss = "0x1.a9e2a9ffffff6p+0", cgg = "0x1.4ca6693333333p-45", cdg = "0x1.420bbf999999ap-46", cjd = "0x1.375dd20000000p-52", sid = "0x1.740cfb248497fp-83", sfl = "0x1.404d4e5fa3947p-65" }
held = { gm = "-0x1.a294e49d12498p+3", sid = "-0x1.c94247ad7066cp+5" }

[[read]]
corner = "fast_cold"
device = { kind = "pmos", length = 8.0, width = 2.5, fingers = 1 }
bias = { vgs = 3.3, vds = 1.7, vsb = 1.0 }
values = { ids = "0x1.354ee8769bacbp-17", gm = "0x1.c71b80f503654p-18", gds = "0x1.a82edb0521446p-22", gmb = "0x1.964305bd76edbp-19", vth = "0x1.1b5139ae147aep+0", vdss = "0x1.84bafd851eb7bp+0", cgg = "0x1.0a9e9028f5c26p-45", cdg = "0x1.97aea5c28f5b9p-47", cjd = "0x1.d1d121851eb84p-53", sid = "0x1.e2a86109b53b9p-84", sfl = "0x1.5dad3a441fd19p-64" }
held = { gm = "-0x1.7ce7b1dbb32dap+3", sid = "-0x1.ccb8cdf602658p+5" }
