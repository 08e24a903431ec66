* Trimmed reference resistor

.subckt rtrim x vss trim4 trim3 trim2 trim1 trim0

* Every resistor is a string of one rppd unit, 1 um by 19.2 um (5.00 kohm at 27 C), the unit of R1 in vtoi.
* R1 is two units, so R_REF at code 16 is exactly R1 and the ratio holds over temperature and sheet corner.
* The binary legs are 15, 30, 60, 120 and 240 units (d = 2/240 = 0.833% per code), and the main resistor
* is a 3-unit string in parallel with a 10-unit one (30/13 units), which puts code 16 at two units.

* main resistor, 11.5 kohm
xr_main_a_1 x main_a_1 vss rppd w=1u l=19.2u
xr_main_a_2 main_a_1 main_a_2 vss rppd w=1u l=19.2u
xr_main_a_3 main_a_2 vss vss rppd w=1u l=19.2u
xr_main_b_1 x main_b_1 vss rppd w=1u l=19.2u
xr_main_b_2 main_b_1 main_b_2 vss rppd w=1u l=19.2u
xr_main_b_3 main_b_2 main_b_3 vss rppd w=1u l=19.2u
xr_main_b_4 main_b_3 main_b_4 vss rppd w=1u l=19.2u
xr_main_b_5 main_b_4 main_b_5 vss rppd w=1u l=19.2u
xr_main_b_6 main_b_5 main_b_6 vss rppd w=1u l=19.2u
xr_main_b_7 main_b_6 main_b_7 vss rppd w=1u l=19.2u
xr_main_b_8 main_b_7 main_b_8 vss rppd w=1u l=19.2u
xr_main_b_9 main_b_8 main_b_9 vss rppd w=1u l=19.2u
xr_main_b_10 main_b_9 vss vss rppd w=1u l=19.2u

* binary legs, 75 kohm (trim4) to 1.2 Mohm (trim0)
xr_leg4_1 x leg4_1 vss rppd w=1u l=19.2u
xr_leg4_2 leg4_1 leg4_2 vss rppd w=1u l=19.2u
xr_leg4_3 leg4_2 leg4_3 vss rppd w=1u l=19.2u
xr_leg4_4 leg4_3 leg4_4 vss rppd w=1u l=19.2u
xr_leg4_5 leg4_4 leg4_5 vss rppd w=1u l=19.2u
xr_leg4_6 leg4_5 leg4_6 vss rppd w=1u l=19.2u
xr_leg4_7 leg4_6 leg4_7 vss rppd w=1u l=19.2u
xr_leg4_8 leg4_7 leg4_8 vss rppd w=1u l=19.2u
xr_leg4_9 leg4_8 leg4_9 vss rppd w=1u l=19.2u
xr_leg4_10 leg4_9 leg4_10 vss rppd w=1u l=19.2u
xr_leg4_11 leg4_10 leg4_11 vss rppd w=1u l=19.2u
xr_leg4_12 leg4_11 leg4_12 vss rppd w=1u l=19.2u
xr_leg4_13 leg4_12 leg4_13 vss rppd w=1u l=19.2u
xr_leg4_14 leg4_13 leg4_14 vss rppd w=1u l=19.2u
xr_leg4_15 leg4_14 sw4 vss rppd w=1u l=19.2u
xr_leg3_1 x leg3_1 vss rppd w=1u l=19.2u
xr_leg3_2 leg3_1 leg3_2 vss rppd w=1u l=19.2u
xr_leg3_3 leg3_2 leg3_3 vss rppd w=1u l=19.2u
xr_leg3_4 leg3_3 leg3_4 vss rppd w=1u l=19.2u
xr_leg3_5 leg3_4 leg3_5 vss rppd w=1u l=19.2u
xr_leg3_6 leg3_5 leg3_6 vss rppd w=1u l=19.2u
xr_leg3_7 leg3_6 leg3_7 vss rppd w=1u l=19.2u
xr_leg3_8 leg3_7 leg3_8 vss rppd w=1u l=19.2u
xr_leg3_9 leg3_8 leg3_9 vss rppd w=1u l=19.2u
xr_leg3_10 leg3_9 leg3_10 vss rppd w=1u l=19.2u
xr_leg3_11 leg3_10 leg3_11 vss rppd w=1u l=19.2u
xr_leg3_12 leg3_11 leg3_12 vss rppd w=1u l=19.2u
xr_leg3_13 leg3_12 leg3_13 vss rppd w=1u l=19.2u
xr_leg3_14 leg3_13 leg3_14 vss rppd w=1u l=19.2u
xr_leg3_15 leg3_14 leg3_15 vss rppd w=1u l=19.2u
xr_leg3_16 leg3_15 leg3_16 vss rppd w=1u l=19.2u
xr_leg3_17 leg3_16 leg3_17 vss rppd w=1u l=19.2u
xr_leg3_18 leg3_17 leg3_18 vss rppd w=1u l=19.2u
xr_leg3_19 leg3_18 leg3_19 vss rppd w=1u l=19.2u
xr_leg3_20 leg3_19 leg3_20 vss rppd w=1u l=19.2u
xr_leg3_21 leg3_20 leg3_21 vss rppd w=1u l=19.2u
xr_leg3_22 leg3_21 leg3_22 vss rppd w=1u l=19.2u
xr_leg3_23 leg3_22 leg3_23 vss rppd w=1u l=19.2u
xr_leg3_24 leg3_23 leg3_24 vss rppd w=1u l=19.2u
xr_leg3_25 leg3_24 leg3_25 vss rppd w=1u l=19.2u
xr_leg3_26 leg3_25 leg3_26 vss rppd w=1u l=19.2u
xr_leg3_27 leg3_26 leg3_27 vss rppd w=1u l=19.2u
xr_leg3_28 leg3_27 leg3_28 vss rppd w=1u l=19.2u
xr_leg3_29 leg3_28 leg3_29 vss rppd w=1u l=19.2u
xr_leg3_30 leg3_29 sw3 vss rppd w=1u l=19.2u
xr_leg2_1 x leg2_1 vss rppd w=1u l=19.2u
xr_leg2_2 leg2_1 leg2_2 vss rppd w=1u l=19.2u
xr_leg2_3 leg2_2 leg2_3 vss rppd w=1u l=19.2u
xr_leg2_4 leg2_3 leg2_4 vss rppd w=1u l=19.2u
xr_leg2_5 leg2_4 leg2_5 vss rppd w=1u l=19.2u
xr_leg2_6 leg2_5 leg2_6 vss rppd w=1u l=19.2u
xr_leg2_7 leg2_6 leg2_7 vss rppd w=1u l=19.2u
xr_leg2_8 leg2_7 leg2_8 vss rppd w=1u l=19.2u
xr_leg2_9 leg2_8 leg2_9 vss rppd w=1u l=19.2u
xr_leg2_10 leg2_9 leg2_10 vss rppd w=1u l=19.2u
xr_leg2_11 leg2_10 leg2_11 vss rppd w=1u l=19.2u
xr_leg2_12 leg2_11 leg2_12 vss rppd w=1u l=19.2u
xr_leg2_13 leg2_12 leg2_13 vss rppd w=1u l=19.2u
xr_leg2_14 leg2_13 leg2_14 vss rppd w=1u l=19.2u
xr_leg2_15 leg2_14 leg2_15 vss rppd w=1u l=19.2u
xr_leg2_16 leg2_15 leg2_16 vss rppd w=1u l=19.2u
xr_leg2_17 leg2_16 leg2_17 vss rppd w=1u l=19.2u
xr_leg2_18 leg2_17 leg2_18 vss rppd w=1u l=19.2u
xr_leg2_19 leg2_18 leg2_19 vss rppd w=1u l=19.2u
xr_leg2_20 leg2_19 leg2_20 vss rppd w=1u l=19.2u
xr_leg2_21 leg2_20 leg2_21 vss rppd w=1u l=19.2u
xr_leg2_22 leg2_21 leg2_22 vss rppd w=1u l=19.2u
xr_leg2_23 leg2_22 leg2_23 vss rppd w=1u l=19.2u
xr_leg2_24 leg2_23 leg2_24 vss rppd w=1u l=19.2u
xr_leg2_25 leg2_24 leg2_25 vss rppd w=1u l=19.2u
xr_leg2_26 leg2_25 leg2_26 vss rppd w=1u l=19.2u
xr_leg2_27 leg2_26 leg2_27 vss rppd w=1u l=19.2u
xr_leg2_28 leg2_27 leg2_28 vss rppd w=1u l=19.2u
xr_leg2_29 leg2_28 leg2_29 vss rppd w=1u l=19.2u
xr_leg2_30 leg2_29 leg2_30 vss rppd w=1u l=19.2u
xr_leg2_31 leg2_30 leg2_31 vss rppd w=1u l=19.2u
xr_leg2_32 leg2_31 leg2_32 vss rppd w=1u l=19.2u
xr_leg2_33 leg2_32 leg2_33 vss rppd w=1u l=19.2u
xr_leg2_34 leg2_33 leg2_34 vss rppd w=1u l=19.2u
xr_leg2_35 leg2_34 leg2_35 vss rppd w=1u l=19.2u
xr_leg2_36 leg2_35 leg2_36 vss rppd w=1u l=19.2u
xr_leg2_37 leg2_36 leg2_37 vss rppd w=1u l=19.2u
xr_leg2_38 leg2_37 leg2_38 vss rppd w=1u l=19.2u
xr_leg2_39 leg2_38 leg2_39 vss rppd w=1u l=19.2u
xr_leg2_40 leg2_39 leg2_40 vss rppd w=1u l=19.2u
xr_leg2_41 leg2_40 leg2_41 vss rppd w=1u l=19.2u
xr_leg2_42 leg2_41 leg2_42 vss rppd w=1u l=19.2u
xr_leg2_43 leg2_42 leg2_43 vss rppd w=1u l=19.2u
xr_leg2_44 leg2_43 leg2_44 vss rppd w=1u l=19.2u
xr_leg2_45 leg2_44 leg2_45 vss rppd w=1u l=19.2u
xr_leg2_46 leg2_45 leg2_46 vss rppd w=1u l=19.2u
xr_leg2_47 leg2_46 leg2_47 vss rppd w=1u l=19.2u
xr_leg2_48 leg2_47 leg2_48 vss rppd w=1u l=19.2u
xr_leg2_49 leg2_48 leg2_49 vss rppd w=1u l=19.2u
xr_leg2_50 leg2_49 leg2_50 vss rppd w=1u l=19.2u
xr_leg2_51 leg2_50 leg2_51 vss rppd w=1u l=19.2u
xr_leg2_52 leg2_51 leg2_52 vss rppd w=1u l=19.2u
xr_leg2_53 leg2_52 leg2_53 vss rppd w=1u l=19.2u
xr_leg2_54 leg2_53 leg2_54 vss rppd w=1u l=19.2u
xr_leg2_55 leg2_54 leg2_55 vss rppd w=1u l=19.2u
xr_leg2_56 leg2_55 leg2_56 vss rppd w=1u l=19.2u
xr_leg2_57 leg2_56 leg2_57 vss rppd w=1u l=19.2u
xr_leg2_58 leg2_57 leg2_58 vss rppd w=1u l=19.2u
xr_leg2_59 leg2_58 leg2_59 vss rppd w=1u l=19.2u
xr_leg2_60 leg2_59 sw2 vss rppd w=1u l=19.2u
xr_leg1_1 x leg1_1 vss rppd w=1u l=19.2u
xr_leg1_2 leg1_1 leg1_2 vss rppd w=1u l=19.2u
xr_leg1_3 leg1_2 leg1_3 vss rppd w=1u l=19.2u
xr_leg1_4 leg1_3 leg1_4 vss rppd w=1u l=19.2u
xr_leg1_5 leg1_4 leg1_5 vss rppd w=1u l=19.2u
xr_leg1_6 leg1_5 leg1_6 vss rppd w=1u l=19.2u
xr_leg1_7 leg1_6 leg1_7 vss rppd w=1u l=19.2u
xr_leg1_8 leg1_7 leg1_8 vss rppd w=1u l=19.2u
xr_leg1_9 leg1_8 leg1_9 vss rppd w=1u l=19.2u
xr_leg1_10 leg1_9 leg1_10 vss rppd w=1u l=19.2u
xr_leg1_11 leg1_10 leg1_11 vss rppd w=1u l=19.2u
xr_leg1_12 leg1_11 leg1_12 vss rppd w=1u l=19.2u
xr_leg1_13 leg1_12 leg1_13 vss rppd w=1u l=19.2u
xr_leg1_14 leg1_13 leg1_14 vss rppd w=1u l=19.2u
xr_leg1_15 leg1_14 leg1_15 vss rppd w=1u l=19.2u
xr_leg1_16 leg1_15 leg1_16 vss rppd w=1u l=19.2u
xr_leg1_17 leg1_16 leg1_17 vss rppd w=1u l=19.2u
xr_leg1_18 leg1_17 leg1_18 vss rppd w=1u l=19.2u
xr_leg1_19 leg1_18 leg1_19 vss rppd w=1u l=19.2u
xr_leg1_20 leg1_19 leg1_20 vss rppd w=1u l=19.2u
xr_leg1_21 leg1_20 leg1_21 vss rppd w=1u l=19.2u
xr_leg1_22 leg1_21 leg1_22 vss rppd w=1u l=19.2u
xr_leg1_23 leg1_22 leg1_23 vss rppd w=1u l=19.2u
xr_leg1_24 leg1_23 leg1_24 vss rppd w=1u l=19.2u
xr_leg1_25 leg1_24 leg1_25 vss rppd w=1u l=19.2u
xr_leg1_26 leg1_25 leg1_26 vss rppd w=1u l=19.2u
xr_leg1_27 leg1_26 leg1_27 vss rppd w=1u l=19.2u
xr_leg1_28 leg1_27 leg1_28 vss rppd w=1u l=19.2u
xr_leg1_29 leg1_28 leg1_29 vss rppd w=1u l=19.2u
xr_leg1_30 leg1_29 leg1_30 vss rppd w=1u l=19.2u
xr_leg1_31 leg1_30 leg1_31 vss rppd w=1u l=19.2u
xr_leg1_32 leg1_31 leg1_32 vss rppd w=1u l=19.2u
xr_leg1_33 leg1_32 leg1_33 vss rppd w=1u l=19.2u
xr_leg1_34 leg1_33 leg1_34 vss rppd w=1u l=19.2u
xr_leg1_35 leg1_34 leg1_35 vss rppd w=1u l=19.2u
xr_leg1_36 leg1_35 leg1_36 vss rppd w=1u l=19.2u
xr_leg1_37 leg1_36 leg1_37 vss rppd w=1u l=19.2u
xr_leg1_38 leg1_37 leg1_38 vss rppd w=1u l=19.2u
xr_leg1_39 leg1_38 leg1_39 vss rppd w=1u l=19.2u
xr_leg1_40 leg1_39 leg1_40 vss rppd w=1u l=19.2u
xr_leg1_41 leg1_40 leg1_41 vss rppd w=1u l=19.2u
xr_leg1_42 leg1_41 leg1_42 vss rppd w=1u l=19.2u
xr_leg1_43 leg1_42 leg1_43 vss rppd w=1u l=19.2u
xr_leg1_44 leg1_43 leg1_44 vss rppd w=1u l=19.2u
xr_leg1_45 leg1_44 leg1_45 vss rppd w=1u l=19.2u
xr_leg1_46 leg1_45 leg1_46 vss rppd w=1u l=19.2u
xr_leg1_47 leg1_46 leg1_47 vss rppd w=1u l=19.2u
xr_leg1_48 leg1_47 leg1_48 vss rppd w=1u l=19.2u
xr_leg1_49 leg1_48 leg1_49 vss rppd w=1u l=19.2u
xr_leg1_50 leg1_49 leg1_50 vss rppd w=1u l=19.2u
xr_leg1_51 leg1_50 leg1_51 vss rppd w=1u l=19.2u
xr_leg1_52 leg1_51 leg1_52 vss rppd w=1u l=19.2u
xr_leg1_53 leg1_52 leg1_53 vss rppd w=1u l=19.2u
xr_leg1_54 leg1_53 leg1_54 vss rppd w=1u l=19.2u
xr_leg1_55 leg1_54 leg1_55 vss rppd w=1u l=19.2u
xr_leg1_56 leg1_55 leg1_56 vss rppd w=1u l=19.2u
xr_leg1_57 leg1_56 leg1_57 vss rppd w=1u l=19.2u
xr_leg1_58 leg1_57 leg1_58 vss rppd w=1u l=19.2u
xr_leg1_59 leg1_58 leg1_59 vss rppd w=1u l=19.2u
xr_leg1_60 leg1_59 leg1_60 vss rppd w=1u l=19.2u
xr_leg1_61 leg1_60 leg1_61 vss rppd w=1u l=19.2u
xr_leg1_62 leg1_61 leg1_62 vss rppd w=1u l=19.2u
xr_leg1_63 leg1_62 leg1_63 vss rppd w=1u l=19.2u
xr_leg1_64 leg1_63 leg1_64 vss rppd w=1u l=19.2u
xr_leg1_65 leg1_64 leg1_65 vss rppd w=1u l=19.2u
xr_leg1_66 leg1_65 leg1_66 vss rppd w=1u l=19.2u
xr_leg1_67 leg1_66 leg1_67 vss rppd w=1u l=19.2u
xr_leg1_68 leg1_67 leg1_68 vss rppd w=1u l=19.2u
xr_leg1_69 leg1_68 leg1_69 vss rppd w=1u l=19.2u
xr_leg1_70 leg1_69 leg1_70 vss rppd w=1u l=19.2u
xr_leg1_71 leg1_70 leg1_71 vss rppd w=1u l=19.2u
xr_leg1_72 leg1_71 leg1_72 vss rppd w=1u l=19.2u
xr_leg1_73 leg1_72 leg1_73 vss rppd w=1u l=19.2u
xr_leg1_74 leg1_73 leg1_74 vss rppd w=1u l=19.2u
xr_leg1_75 leg1_74 leg1_75 vss rppd w=1u l=19.2u
xr_leg1_76 leg1_75 leg1_76 vss rppd w=1u l=19.2u
xr_leg1_77 leg1_76 leg1_77 vss rppd w=1u l=19.2u
xr_leg1_78 leg1_77 leg1_78 vss rppd w=1u l=19.2u
xr_leg1_79 leg1_78 leg1_79 vss rppd w=1u l=19.2u
xr_leg1_80 leg1_79 leg1_80 vss rppd w=1u l=19.2u
xr_leg1_81 leg1_80 leg1_81 vss rppd w=1u l=19.2u
xr_leg1_82 leg1_81 leg1_82 vss rppd w=1u l=19.2u
xr_leg1_83 leg1_82 leg1_83 vss rppd w=1u l=19.2u
xr_leg1_84 leg1_83 leg1_84 vss rppd w=1u l=19.2u
xr_leg1_85 leg1_84 leg1_85 vss rppd w=1u l=19.2u
xr_leg1_86 leg1_85 leg1_86 vss rppd w=1u l=19.2u
xr_leg1_87 leg1_86 leg1_87 vss rppd w=1u l=19.2u
xr_leg1_88 leg1_87 leg1_88 vss rppd w=1u l=19.2u
xr_leg1_89 leg1_88 leg1_89 vss rppd w=1u l=19.2u
xr_leg1_90 leg1_89 leg1_90 vss rppd w=1u l=19.2u
xr_leg1_91 leg1_90 leg1_91 vss rppd w=1u l=19.2u
xr_leg1_92 leg1_91 leg1_92 vss rppd w=1u l=19.2u
xr_leg1_93 leg1_92 leg1_93 vss rppd w=1u l=19.2u
xr_leg1_94 leg1_93 leg1_94 vss rppd w=1u l=19.2u
xr_leg1_95 leg1_94 leg1_95 vss rppd w=1u l=19.2u
xr_leg1_96 leg1_95 leg1_96 vss rppd w=1u l=19.2u
xr_leg1_97 leg1_96 leg1_97 vss rppd w=1u l=19.2u
xr_leg1_98 leg1_97 leg1_98 vss rppd w=1u l=19.2u
xr_leg1_99 leg1_98 leg1_99 vss rppd w=1u l=19.2u
xr_leg1_100 leg1_99 leg1_100 vss rppd w=1u l=19.2u
xr_leg1_101 leg1_100 leg1_101 vss rppd w=1u l=19.2u
xr_leg1_102 leg1_101 leg1_102 vss rppd w=1u l=19.2u
xr_leg1_103 leg1_102 leg1_103 vss rppd w=1u l=19.2u
xr_leg1_104 leg1_103 leg1_104 vss rppd w=1u l=19.2u
xr_leg1_105 leg1_104 leg1_105 vss rppd w=1u l=19.2u
xr_leg1_106 leg1_105 leg1_106 vss rppd w=1u l=19.2u
xr_leg1_107 leg1_106 leg1_107 vss rppd w=1u l=19.2u
xr_leg1_108 leg1_107 leg1_108 vss rppd w=1u l=19.2u
xr_leg1_109 leg1_108 leg1_109 vss rppd w=1u l=19.2u
xr_leg1_110 leg1_109 leg1_110 vss rppd w=1u l=19.2u
xr_leg1_111 leg1_110 leg1_111 vss rppd w=1u l=19.2u
xr_leg1_112 leg1_111 leg1_112 vss rppd w=1u l=19.2u
xr_leg1_113 leg1_112 leg1_113 vss rppd w=1u l=19.2u
xr_leg1_114 leg1_113 leg1_114 vss rppd w=1u l=19.2u
xr_leg1_115 leg1_114 leg1_115 vss rppd w=1u l=19.2u
xr_leg1_116 leg1_115 leg1_116 vss rppd w=1u l=19.2u
xr_leg1_117 leg1_116 leg1_117 vss rppd w=1u l=19.2u
xr_leg1_118 leg1_117 leg1_118 vss rppd w=1u l=19.2u
xr_leg1_119 leg1_118 leg1_119 vss rppd w=1u l=19.2u
xr_leg1_120 leg1_119 sw1 vss rppd w=1u l=19.2u
xr_leg0_1 x leg0_1 vss rppd w=1u l=19.2u
xr_leg0_2 leg0_1 leg0_2 vss rppd w=1u l=19.2u
xr_leg0_3 leg0_2 leg0_3 vss rppd w=1u l=19.2u
xr_leg0_4 leg0_3 leg0_4 vss rppd w=1u l=19.2u
xr_leg0_5 leg0_4 leg0_5 vss rppd w=1u l=19.2u
xr_leg0_6 leg0_5 leg0_6 vss rppd w=1u l=19.2u
xr_leg0_7 leg0_6 leg0_7 vss rppd w=1u l=19.2u
xr_leg0_8 leg0_7 leg0_8 vss rppd w=1u l=19.2u
xr_leg0_9 leg0_8 leg0_9 vss rppd w=1u l=19.2u
xr_leg0_10 leg0_9 leg0_10 vss rppd w=1u l=19.2u
xr_leg0_11 leg0_10 leg0_11 vss rppd w=1u l=19.2u
xr_leg0_12 leg0_11 leg0_12 vss rppd w=1u l=19.2u
xr_leg0_13 leg0_12 leg0_13 vss rppd w=1u l=19.2u
xr_leg0_14 leg0_13 leg0_14 vss rppd w=1u l=19.2u
xr_leg0_15 leg0_14 leg0_15 vss rppd w=1u l=19.2u
xr_leg0_16 leg0_15 leg0_16 vss rppd w=1u l=19.2u
xr_leg0_17 leg0_16 leg0_17 vss rppd w=1u l=19.2u
xr_leg0_18 leg0_17 leg0_18 vss rppd w=1u l=19.2u
xr_leg0_19 leg0_18 leg0_19 vss rppd w=1u l=19.2u
xr_leg0_20 leg0_19 leg0_20 vss rppd w=1u l=19.2u
xr_leg0_21 leg0_20 leg0_21 vss rppd w=1u l=19.2u
xr_leg0_22 leg0_21 leg0_22 vss rppd w=1u l=19.2u
xr_leg0_23 leg0_22 leg0_23 vss rppd w=1u l=19.2u
xr_leg0_24 leg0_23 leg0_24 vss rppd w=1u l=19.2u
xr_leg0_25 leg0_24 leg0_25 vss rppd w=1u l=19.2u
xr_leg0_26 leg0_25 leg0_26 vss rppd w=1u l=19.2u
xr_leg0_27 leg0_26 leg0_27 vss rppd w=1u l=19.2u
xr_leg0_28 leg0_27 leg0_28 vss rppd w=1u l=19.2u
xr_leg0_29 leg0_28 leg0_29 vss rppd w=1u l=19.2u
xr_leg0_30 leg0_29 leg0_30 vss rppd w=1u l=19.2u
xr_leg0_31 leg0_30 leg0_31 vss rppd w=1u l=19.2u
xr_leg0_32 leg0_31 leg0_32 vss rppd w=1u l=19.2u
xr_leg0_33 leg0_32 leg0_33 vss rppd w=1u l=19.2u
xr_leg0_34 leg0_33 leg0_34 vss rppd w=1u l=19.2u
xr_leg0_35 leg0_34 leg0_35 vss rppd w=1u l=19.2u
xr_leg0_36 leg0_35 leg0_36 vss rppd w=1u l=19.2u
xr_leg0_37 leg0_36 leg0_37 vss rppd w=1u l=19.2u
xr_leg0_38 leg0_37 leg0_38 vss rppd w=1u l=19.2u
xr_leg0_39 leg0_38 leg0_39 vss rppd w=1u l=19.2u
xr_leg0_40 leg0_39 leg0_40 vss rppd w=1u l=19.2u
xr_leg0_41 leg0_40 leg0_41 vss rppd w=1u l=19.2u
xr_leg0_42 leg0_41 leg0_42 vss rppd w=1u l=19.2u
xr_leg0_43 leg0_42 leg0_43 vss rppd w=1u l=19.2u
xr_leg0_44 leg0_43 leg0_44 vss rppd w=1u l=19.2u
xr_leg0_45 leg0_44 leg0_45 vss rppd w=1u l=19.2u
xr_leg0_46 leg0_45 leg0_46 vss rppd w=1u l=19.2u
xr_leg0_47 leg0_46 leg0_47 vss rppd w=1u l=19.2u
xr_leg0_48 leg0_47 leg0_48 vss rppd w=1u l=19.2u
xr_leg0_49 leg0_48 leg0_49 vss rppd w=1u l=19.2u
xr_leg0_50 leg0_49 leg0_50 vss rppd w=1u l=19.2u
xr_leg0_51 leg0_50 leg0_51 vss rppd w=1u l=19.2u
xr_leg0_52 leg0_51 leg0_52 vss rppd w=1u l=19.2u
xr_leg0_53 leg0_52 leg0_53 vss rppd w=1u l=19.2u
xr_leg0_54 leg0_53 leg0_54 vss rppd w=1u l=19.2u
xr_leg0_55 leg0_54 leg0_55 vss rppd w=1u l=19.2u
xr_leg0_56 leg0_55 leg0_56 vss rppd w=1u l=19.2u
xr_leg0_57 leg0_56 leg0_57 vss rppd w=1u l=19.2u
xr_leg0_58 leg0_57 leg0_58 vss rppd w=1u l=19.2u
xr_leg0_59 leg0_58 leg0_59 vss rppd w=1u l=19.2u
xr_leg0_60 leg0_59 leg0_60 vss rppd w=1u l=19.2u
xr_leg0_61 leg0_60 leg0_61 vss rppd w=1u l=19.2u
xr_leg0_62 leg0_61 leg0_62 vss rppd w=1u l=19.2u
xr_leg0_63 leg0_62 leg0_63 vss rppd w=1u l=19.2u
xr_leg0_64 leg0_63 leg0_64 vss rppd w=1u l=19.2u
xr_leg0_65 leg0_64 leg0_65 vss rppd w=1u l=19.2u
xr_leg0_66 leg0_65 leg0_66 vss rppd w=1u l=19.2u
xr_leg0_67 leg0_66 leg0_67 vss rppd w=1u l=19.2u
xr_leg0_68 leg0_67 leg0_68 vss rppd w=1u l=19.2u
xr_leg0_69 leg0_68 leg0_69 vss rppd w=1u l=19.2u
xr_leg0_70 leg0_69 leg0_70 vss rppd w=1u l=19.2u
xr_leg0_71 leg0_70 leg0_71 vss rppd w=1u l=19.2u
xr_leg0_72 leg0_71 leg0_72 vss rppd w=1u l=19.2u
xr_leg0_73 leg0_72 leg0_73 vss rppd w=1u l=19.2u
xr_leg0_74 leg0_73 leg0_74 vss rppd w=1u l=19.2u
xr_leg0_75 leg0_74 leg0_75 vss rppd w=1u l=19.2u
xr_leg0_76 leg0_75 leg0_76 vss rppd w=1u l=19.2u
xr_leg0_77 leg0_76 leg0_77 vss rppd w=1u l=19.2u
xr_leg0_78 leg0_77 leg0_78 vss rppd w=1u l=19.2u
xr_leg0_79 leg0_78 leg0_79 vss rppd w=1u l=19.2u
xr_leg0_80 leg0_79 leg0_80 vss rppd w=1u l=19.2u
xr_leg0_81 leg0_80 leg0_81 vss rppd w=1u l=19.2u
xr_leg0_82 leg0_81 leg0_82 vss rppd w=1u l=19.2u
xr_leg0_83 leg0_82 leg0_83 vss rppd w=1u l=19.2u
xr_leg0_84 leg0_83 leg0_84 vss rppd w=1u l=19.2u
xr_leg0_85 leg0_84 leg0_85 vss rppd w=1u l=19.2u
xr_leg0_86 leg0_85 leg0_86 vss rppd w=1u l=19.2u
xr_leg0_87 leg0_86 leg0_87 vss rppd w=1u l=19.2u
xr_leg0_88 leg0_87 leg0_88 vss rppd w=1u l=19.2u
xr_leg0_89 leg0_88 leg0_89 vss rppd w=1u l=19.2u
xr_leg0_90 leg0_89 leg0_90 vss rppd w=1u l=19.2u
xr_leg0_91 leg0_90 leg0_91 vss rppd w=1u l=19.2u
xr_leg0_92 leg0_91 leg0_92 vss rppd w=1u l=19.2u
xr_leg0_93 leg0_92 leg0_93 vss rppd w=1u l=19.2u
xr_leg0_94 leg0_93 leg0_94 vss rppd w=1u l=19.2u
xr_leg0_95 leg0_94 leg0_95 vss rppd w=1u l=19.2u
xr_leg0_96 leg0_95 leg0_96 vss rppd w=1u l=19.2u
xr_leg0_97 leg0_96 leg0_97 vss rppd w=1u l=19.2u
xr_leg0_98 leg0_97 leg0_98 vss rppd w=1u l=19.2u
xr_leg0_99 leg0_98 leg0_99 vss rppd w=1u l=19.2u
xr_leg0_100 leg0_99 leg0_100 vss rppd w=1u l=19.2u
xr_leg0_101 leg0_100 leg0_101 vss rppd w=1u l=19.2u
xr_leg0_102 leg0_101 leg0_102 vss rppd w=1u l=19.2u
xr_leg0_103 leg0_102 leg0_103 vss rppd w=1u l=19.2u
xr_leg0_104 leg0_103 leg0_104 vss rppd w=1u l=19.2u
xr_leg0_105 leg0_104 leg0_105 vss rppd w=1u l=19.2u
xr_leg0_106 leg0_105 leg0_106 vss rppd w=1u l=19.2u
xr_leg0_107 leg0_106 leg0_107 vss rppd w=1u l=19.2u
xr_leg0_108 leg0_107 leg0_108 vss rppd w=1u l=19.2u
xr_leg0_109 leg0_108 leg0_109 vss rppd w=1u l=19.2u
xr_leg0_110 leg0_109 leg0_110 vss rppd w=1u l=19.2u
xr_leg0_111 leg0_110 leg0_111 vss rppd w=1u l=19.2u
xr_leg0_112 leg0_111 leg0_112 vss rppd w=1u l=19.2u
xr_leg0_113 leg0_112 leg0_113 vss rppd w=1u l=19.2u
xr_leg0_114 leg0_113 leg0_114 vss rppd w=1u l=19.2u
xr_leg0_115 leg0_114 leg0_115 vss rppd w=1u l=19.2u
xr_leg0_116 leg0_115 leg0_116 vss rppd w=1u l=19.2u
xr_leg0_117 leg0_116 leg0_117 vss rppd w=1u l=19.2u
xr_leg0_118 leg0_117 leg0_118 vss rppd w=1u l=19.2u
xr_leg0_119 leg0_118 leg0_119 vss rppd w=1u l=19.2u
xr_leg0_120 leg0_119 leg0_120 vss rppd w=1u l=19.2u
xr_leg0_121 leg0_120 leg0_121 vss rppd w=1u l=19.2u
xr_leg0_122 leg0_121 leg0_122 vss rppd w=1u l=19.2u
xr_leg0_123 leg0_122 leg0_123 vss rppd w=1u l=19.2u
xr_leg0_124 leg0_123 leg0_124 vss rppd w=1u l=19.2u
xr_leg0_125 leg0_124 leg0_125 vss rppd w=1u l=19.2u
xr_leg0_126 leg0_125 leg0_126 vss rppd w=1u l=19.2u
xr_leg0_127 leg0_126 leg0_127 vss rppd w=1u l=19.2u
xr_leg0_128 leg0_127 leg0_128 vss rppd w=1u l=19.2u
xr_leg0_129 leg0_128 leg0_129 vss rppd w=1u l=19.2u
xr_leg0_130 leg0_129 leg0_130 vss rppd w=1u l=19.2u
xr_leg0_131 leg0_130 leg0_131 vss rppd w=1u l=19.2u
xr_leg0_132 leg0_131 leg0_132 vss rppd w=1u l=19.2u
xr_leg0_133 leg0_132 leg0_133 vss rppd w=1u l=19.2u
xr_leg0_134 leg0_133 leg0_134 vss rppd w=1u l=19.2u
xr_leg0_135 leg0_134 leg0_135 vss rppd w=1u l=19.2u
xr_leg0_136 leg0_135 leg0_136 vss rppd w=1u l=19.2u
xr_leg0_137 leg0_136 leg0_137 vss rppd w=1u l=19.2u
xr_leg0_138 leg0_137 leg0_138 vss rppd w=1u l=19.2u
xr_leg0_139 leg0_138 leg0_139 vss rppd w=1u l=19.2u
xr_leg0_140 leg0_139 leg0_140 vss rppd w=1u l=19.2u
xr_leg0_141 leg0_140 leg0_141 vss rppd w=1u l=19.2u
xr_leg0_142 leg0_141 leg0_142 vss rppd w=1u l=19.2u
xr_leg0_143 leg0_142 leg0_143 vss rppd w=1u l=19.2u
xr_leg0_144 leg0_143 leg0_144 vss rppd w=1u l=19.2u
xr_leg0_145 leg0_144 leg0_145 vss rppd w=1u l=19.2u
xr_leg0_146 leg0_145 leg0_146 vss rppd w=1u l=19.2u
xr_leg0_147 leg0_146 leg0_147 vss rppd w=1u l=19.2u
xr_leg0_148 leg0_147 leg0_148 vss rppd w=1u l=19.2u
xr_leg0_149 leg0_148 leg0_149 vss rppd w=1u l=19.2u
xr_leg0_150 leg0_149 leg0_150 vss rppd w=1u l=19.2u
xr_leg0_151 leg0_150 leg0_151 vss rppd w=1u l=19.2u
xr_leg0_152 leg0_151 leg0_152 vss rppd w=1u l=19.2u
xr_leg0_153 leg0_152 leg0_153 vss rppd w=1u l=19.2u
xr_leg0_154 leg0_153 leg0_154 vss rppd w=1u l=19.2u
xr_leg0_155 leg0_154 leg0_155 vss rppd w=1u l=19.2u
xr_leg0_156 leg0_155 leg0_156 vss rppd w=1u l=19.2u
xr_leg0_157 leg0_156 leg0_157 vss rppd w=1u l=19.2u
xr_leg0_158 leg0_157 leg0_158 vss rppd w=1u l=19.2u
xr_leg0_159 leg0_158 leg0_159 vss rppd w=1u l=19.2u
xr_leg0_160 leg0_159 leg0_160 vss rppd w=1u l=19.2u
xr_leg0_161 leg0_160 leg0_161 vss rppd w=1u l=19.2u
xr_leg0_162 leg0_161 leg0_162 vss rppd w=1u l=19.2u
xr_leg0_163 leg0_162 leg0_163 vss rppd w=1u l=19.2u
xr_leg0_164 leg0_163 leg0_164 vss rppd w=1u l=19.2u
xr_leg0_165 leg0_164 leg0_165 vss rppd w=1u l=19.2u
xr_leg0_166 leg0_165 leg0_166 vss rppd w=1u l=19.2u
xr_leg0_167 leg0_166 leg0_167 vss rppd w=1u l=19.2u
xr_leg0_168 leg0_167 leg0_168 vss rppd w=1u l=19.2u
xr_leg0_169 leg0_168 leg0_169 vss rppd w=1u l=19.2u
xr_leg0_170 leg0_169 leg0_170 vss rppd w=1u l=19.2u
xr_leg0_171 leg0_170 leg0_171 vss rppd w=1u l=19.2u
xr_leg0_172 leg0_171 leg0_172 vss rppd w=1u l=19.2u
xr_leg0_173 leg0_172 leg0_173 vss rppd w=1u l=19.2u
xr_leg0_174 leg0_173 leg0_174 vss rppd w=1u l=19.2u
xr_leg0_175 leg0_174 leg0_175 vss rppd w=1u l=19.2u
xr_leg0_176 leg0_175 leg0_176 vss rppd w=1u l=19.2u
xr_leg0_177 leg0_176 leg0_177 vss rppd w=1u l=19.2u
xr_leg0_178 leg0_177 leg0_178 vss rppd w=1u l=19.2u
xr_leg0_179 leg0_178 leg0_179 vss rppd w=1u l=19.2u
xr_leg0_180 leg0_179 leg0_180 vss rppd w=1u l=19.2u
xr_leg0_181 leg0_180 leg0_181 vss rppd w=1u l=19.2u
xr_leg0_182 leg0_181 leg0_182 vss rppd w=1u l=19.2u
xr_leg0_183 leg0_182 leg0_183 vss rppd w=1u l=19.2u
xr_leg0_184 leg0_183 leg0_184 vss rppd w=1u l=19.2u
xr_leg0_185 leg0_184 leg0_185 vss rppd w=1u l=19.2u
xr_leg0_186 leg0_185 leg0_186 vss rppd w=1u l=19.2u
xr_leg0_187 leg0_186 leg0_187 vss rppd w=1u l=19.2u
xr_leg0_188 leg0_187 leg0_188 vss rppd w=1u l=19.2u
xr_leg0_189 leg0_188 leg0_189 vss rppd w=1u l=19.2u
xr_leg0_190 leg0_189 leg0_190 vss rppd w=1u l=19.2u
xr_leg0_191 leg0_190 leg0_191 vss rppd w=1u l=19.2u
xr_leg0_192 leg0_191 leg0_192 vss rppd w=1u l=19.2u
xr_leg0_193 leg0_192 leg0_193 vss rppd w=1u l=19.2u
xr_leg0_194 leg0_193 leg0_194 vss rppd w=1u l=19.2u
xr_leg0_195 leg0_194 leg0_195 vss rppd w=1u l=19.2u
xr_leg0_196 leg0_195 leg0_196 vss rppd w=1u l=19.2u
xr_leg0_197 leg0_196 leg0_197 vss rppd w=1u l=19.2u
xr_leg0_198 leg0_197 leg0_198 vss rppd w=1u l=19.2u
xr_leg0_199 leg0_198 leg0_199 vss rppd w=1u l=19.2u
xr_leg0_200 leg0_199 leg0_200 vss rppd w=1u l=19.2u
xr_leg0_201 leg0_200 leg0_201 vss rppd w=1u l=19.2u
xr_leg0_202 leg0_201 leg0_202 vss rppd w=1u l=19.2u
xr_leg0_203 leg0_202 leg0_203 vss rppd w=1u l=19.2u
xr_leg0_204 leg0_203 leg0_204 vss rppd w=1u l=19.2u
xr_leg0_205 leg0_204 leg0_205 vss rppd w=1u l=19.2u
xr_leg0_206 leg0_205 leg0_206 vss rppd w=1u l=19.2u
xr_leg0_207 leg0_206 leg0_207 vss rppd w=1u l=19.2u
xr_leg0_208 leg0_207 leg0_208 vss rppd w=1u l=19.2u
xr_leg0_209 leg0_208 leg0_209 vss rppd w=1u l=19.2u
xr_leg0_210 leg0_209 leg0_210 vss rppd w=1u l=19.2u
xr_leg0_211 leg0_210 leg0_211 vss rppd w=1u l=19.2u
xr_leg0_212 leg0_211 leg0_212 vss rppd w=1u l=19.2u
xr_leg0_213 leg0_212 leg0_213 vss rppd w=1u l=19.2u
xr_leg0_214 leg0_213 leg0_214 vss rppd w=1u l=19.2u
xr_leg0_215 leg0_214 leg0_215 vss rppd w=1u l=19.2u
xr_leg0_216 leg0_215 leg0_216 vss rppd w=1u l=19.2u
xr_leg0_217 leg0_216 leg0_217 vss rppd w=1u l=19.2u
xr_leg0_218 leg0_217 leg0_218 vss rppd w=1u l=19.2u
xr_leg0_219 leg0_218 leg0_219 vss rppd w=1u l=19.2u
xr_leg0_220 leg0_219 leg0_220 vss rppd w=1u l=19.2u
xr_leg0_221 leg0_220 leg0_221 vss rppd w=1u l=19.2u
xr_leg0_222 leg0_221 leg0_222 vss rppd w=1u l=19.2u
xr_leg0_223 leg0_222 leg0_223 vss rppd w=1u l=19.2u
xr_leg0_224 leg0_223 leg0_224 vss rppd w=1u l=19.2u
xr_leg0_225 leg0_224 leg0_225 vss rppd w=1u l=19.2u
xr_leg0_226 leg0_225 leg0_226 vss rppd w=1u l=19.2u
xr_leg0_227 leg0_226 leg0_227 vss rppd w=1u l=19.2u
xr_leg0_228 leg0_227 leg0_228 vss rppd w=1u l=19.2u
xr_leg0_229 leg0_228 leg0_229 vss rppd w=1u l=19.2u
xr_leg0_230 leg0_229 leg0_230 vss rppd w=1u l=19.2u
xr_leg0_231 leg0_230 leg0_231 vss rppd w=1u l=19.2u
xr_leg0_232 leg0_231 leg0_232 vss rppd w=1u l=19.2u
xr_leg0_233 leg0_232 leg0_233 vss rppd w=1u l=19.2u
xr_leg0_234 leg0_233 leg0_234 vss rppd w=1u l=19.2u
xr_leg0_235 leg0_234 leg0_235 vss rppd w=1u l=19.2u
xr_leg0_236 leg0_235 leg0_236 vss rppd w=1u l=19.2u
xr_leg0_237 leg0_236 leg0_237 vss rppd w=1u l=19.2u
xr_leg0_238 leg0_237 leg0_238 vss rppd w=1u l=19.2u
xr_leg0_239 leg0_238 leg0_239 vss rppd w=1u l=19.2u
xr_leg0_240 leg0_239 sw0 vss rppd w=1u l=19.2u

* leg switches, width scaled with the leg conductance
* Each switch is 0.05% to 0.07% of its leg over the corners, the same share in every leg.
xn_sw4 sw4 trim4 vss vss sg13_hv_nmos w=32u l=0.45u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xn_sw3 sw3 trim3 vss vss sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xn_sw2 sw2 trim2 vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xn_sw1 sw1 trim1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_sw0 sw0 trim0 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends rtrim
