# Test input for egrv template: the SIZE line of SITE CoreSite lacks its height.
VERSION 5.7 ;

SITE  CoreSite
    CLASS       CORE ;
    SIZE        0.48 BY ;
END  CoreSite

MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  PIN VDD
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
  PIN VSS
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
END sg13g2_inv_1

END LIBRARY
