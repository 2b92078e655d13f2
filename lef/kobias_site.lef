# written by python3 -m kobiasgen.build
VERSION 5.8 ;
SITE KobiasSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 4.62 ;
END KobiasSite
END LIBRARY
