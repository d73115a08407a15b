VERSION 5.7 ;

PROPERTYDEFINITIONS
  MACRO CatenaDesignType STRING ;
END PROPERTYDEFINITIONS

SITE CoreSite
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO inverter
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 0.1 0.3 0.3 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.5 0.1 0.7 0.3 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0 0 0.96 0.2 ;
  END
END inverter

MACRO filler
  CLASS CORE SPACER ;
  SIZE 0.48 BY 3.78 ;
END filler

END LIBRARY
