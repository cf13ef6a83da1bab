# Made-up test input for dicelo.char.liberty.cell_area_um2: a LEF macro with a SIZE.
VERSION 5.7 ;
MACRO dicelo_hd__c2s_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.140 BY 2.720 ;
  SITE unithd ;
END dicelo_hd__c2s_1
END LIBRARY
