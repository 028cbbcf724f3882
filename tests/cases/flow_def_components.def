VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN dapod_top ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 60000 ) ;
COMPONENTS 9 ;
    - ANTENNA_1 sky130_fd_sc_hd__diode_2 + PLACED ( 28796 32368 ) N ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_8 + SOURCE DIST + PLACED ( 1380 2720 ) N ;
    - FILLER_0_8 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 5060 2720 ) N ;
    - PHY_EDGE_ROW_0 sky130_fd_sc_hd__decap_3 + SOURCE DIST + FIXED ( 1380 5440 ) FS ;
    - TAP_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 6440 2720 ) N ;
    - TAP_1 sky130_ef_sc_hd__decap_12 + SOURCE DIST + PLACED ( 9200 2720 ) N ;
    - _13266_ sky130_fd_sc_hd__inv_1 + PLACED ( 12420 2720 ) N ;
    - \lane\[0\].receive.entry\[3\]\[5\]$_DFFE_PP_ sky130_fd_sc_hd__edfxtp_1 + PLACED ( 14720 2720 ) N ;
    - clkbuf_0_clk sky130_fd_sc_hd__clkbuf_16 + SOURCE TIMING + PLACED ( 30360 5440 ) FS ;
END COMPONENTS
PINS 0 ;
END PINS
END DESIGN
