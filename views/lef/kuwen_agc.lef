VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS

MACRO kuwen_agc
  FOREIGN kuwen_agc 0 0 ;
  CLASS BLOCK ;
  SIZE 155.48 BY 97.92 ;
  PIN bit_stb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  126.2 96.96 126.34 97.92 ;
    END
  END bit_stb
  PIN bit_val
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  128.96 96.96 129.1 97.92 ;
    END
  END bit_val
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  59.96 96.96 60.1 97.92 ;
    END
  END clk
  PIN comp_clk
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  21.32 96.96 21.46 97.92 ;
    END
  END comp_clk
  PIN det_rst
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  24.08 96.96 24.22 97.92 ;
    END
  END det_rst
  PIN g1[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  26.84 96.96 26.98 97.92 ;
    END
  END g1[0]
  PIN g1[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  29.6 96.96 29.74 97.92 ;
    END
  END g1[1]
  PIN g1[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  32.36 96.96 32.5 97.92 ;
    END
  END g1[2]
  PIN g1[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  35.12 96.96 35.26 97.92 ;
    END
  END g1[3]
  PIN g1[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  37.88 96.96 38.02 97.92 ;
    END
  END g1[4]
  PIN g1[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  40.64 96.96 40.78 97.92 ;
    END
  END g1[5]
  PIN g2[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  43.4 96.96 43.54 97.92 ;
    END
  END g2[0]
  PIN g2[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  46.16 96.96 46.3 97.92 ;
    END
  END g2[1]
  PIN g2[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  48.92 96.96 49.06 97.92 ;
    END
  END g2[2]
  PIN g2[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  51.68 96.96 51.82 97.92 ;
    END
  END g2[3]
  PIN g2[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  54.44 96.96 54.58 97.92 ;
    END
  END g2[4]
  PIN g2[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  57.2 96.96 57.34 97.92 ;
    END
  END g2[5]
  PIN gain_idx[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  131.72 96.96 131.86 97.92 ;
    END
  END gain_idx[0]
  PIN gain_idx[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  134.48 96.96 134.62 97.92 ;
    END
  END gain_idx[1]
  PIN gain_idx[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  137.24 96.96 137.38 97.92 ;
    END
  END gain_idx[2]
  PIN gain_idx[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  140 96.96 140.14 97.92 ;
    END
  END gain_idx[3]
  PIN gain_idx[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  142.76 96.96 142.9 97.92 ;
    END
  END gain_idx[4]
  PIN lvl_hi
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  15.8 96.96 15.94 97.92 ;
    END
  END lvl_hi
  PIN lvl_lo
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  18.56 96.96 18.7 97.92 ;
    END
  END lvl_lo
  PIN rst_n
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  62.72 96.96 62.86 97.92 ;
    END
  END rst_n
  PIN slice
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  13.04 96.96 13.18 97.92 ;
    END
  END slice
  PIN wake
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  123.44 96.96 123.58 97.92 ;
    END
  END wake
  PIN wake_code[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  65.48 96.96 65.62 97.92 ;
    END
  END wake_code[0]
  PIN wake_code[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  93.08 96.96 93.22 97.92 ;
    END
  END wake_code[10]
  PIN wake_code[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  95.84 96.96 95.98 97.92 ;
    END
  END wake_code[11]
  PIN wake_code[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  98.6 96.96 98.74 97.92 ;
    END
  END wake_code[12]
  PIN wake_code[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  101.36 96.96 101.5 97.92 ;
    END
  END wake_code[13]
  PIN wake_code[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  104.12 96.96 104.26 97.92 ;
    END
  END wake_code[14]
  PIN wake_code[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  106.88 96.96 107.02 97.92 ;
    END
  END wake_code[15]
  PIN wake_code[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  68.24 96.96 68.38 97.92 ;
    END
  END wake_code[1]
  PIN wake_code[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  71 96.96 71.14 97.92 ;
    END
  END wake_code[2]
  PIN wake_code[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  73.76 96.96 73.9 97.92 ;
    END
  END wake_code[3]
  PIN wake_code[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  76.52 96.96 76.66 97.92 ;
    END
  END wake_code[4]
  PIN wake_code[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  79.28 96.96 79.42 97.92 ;
    END
  END wake_code[5]
  PIN wake_code[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  82.04 96.96 82.18 97.92 ;
    END
  END wake_code[6]
  PIN wake_code[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  84.8 96.96 84.94 97.92 ;
    END
  END wake_code[7]
  PIN wake_code[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  87.56 96.96 87.7 97.92 ;
    END
  END wake_code[8]
  PIN wake_code[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  90.32 96.96 90.46 97.92 ;
    END
  END wake_code[9]
  PIN wake_thr[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  109.64 96.96 109.78 97.92 ;
    END
  END wake_thr[0]
  PIN wake_thr[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  112.4 96.96 112.54 97.92 ;
    END
  END wake_thr[1]
  PIN wake_thr[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  115.16 96.96 115.3 97.92 ;
    END
  END wake_thr[2]
  PIN wake_thr[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  117.92 96.96 118.06 97.92 ;
    END
  END wake_thr[3]
  PIN wake_thr[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  120.68 96.96 120.82 97.92 ;
    END
  END wake_thr[4]
  PIN DVSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT  126.85 97.62 128.45 97.92 ;
        RECT  126.85 0 128.45 0.3 ;
        RECT  126.85 0 128.45 97.92 ;
        RECT  99.71 97.62 101.31 97.92 ;
        RECT  99.71 0 101.31 0.3 ;
        RECT  99.71 0 101.31 97.92 ;
        RECT  72.57 97.62 74.17 97.92 ;
        RECT  72.57 0 74.17 0.3 ;
        RECT  72.57 0 74.17 97.92 ;
        RECT  45.43 97.62 47.03 97.92 ;
        RECT  45.43 0 47.03 0.3 ;
        RECT  45.43 0 47.03 97.92 ;
        RECT  18.29 97.62 19.89 97.92 ;
        RECT  18.29 0 19.89 0.3 ;
        RECT  18.29 0 19.89 97.92 ;
    END
  END DVSS
  PIN DVDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT  140.42 97.62 142.02 97.92 ;
        RECT  140.42 0 142.02 0.3 ;
        RECT  140.42 0 142.02 97.92 ;
        RECT  113.28 97.62 114.88 97.92 ;
        RECT  113.28 0 114.88 0.3 ;
        RECT  113.28 0 114.88 97.92 ;
        RECT  86.14 97.62 87.74 97.92 ;
        RECT  86.14 0 87.74 0.3 ;
        RECT  86.14 0 87.74 97.92 ;
        RECT  59 97.62 60.6 97.92 ;
        RECT  59 0 60.6 0.3 ;
        RECT  59 0 60.6 97.92 ;
        RECT  31.86 97.62 33.46 97.92 ;
        RECT  31.86 0 33.46 0.3 ;
        RECT  31.86 0 33.46 97.92 ;
    END
  END DVDD
  OBS
    LAYER nwell ;
     RECT  5.52 0 149.96 97.92 ;
    LAYER pwell ;
     RECT  5.52 0 149.96 97.92 ;
    LAYER li1 ;
     RECT  5.52 0 149.96 97.92 ;
    LAYER met1 ;
     RECT  5.52 0 149.96 97.92 ;
    LAYER met2 ;
     RECT  5.52 0 149.96 97.92 ;
    LAYER met3 ;
     RECT  5.52 0 149.96 97.92 ;
    LAYER met4 ;
     RECT  5.52 0 149.96 97.92 ;
  END
END kuwen_agc
END LIBRARY
