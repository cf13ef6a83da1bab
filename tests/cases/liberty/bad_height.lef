# Made-up test input: a macro whose height is not the row height.
VERSION 5.7 ;
MACRO dicelo_hd__c2s_1
  CLASS CORE ;
  SIZE 4.140 BY 3.000 ;
END dicelo_hd__c2s_1
END LIBRARY
