MACRO exs_hd__met_1
  CLASS CORE ;
  SIZE 3.680 BY 2.720 ;
END exs_hd__met_1

MACRO exs_hd__wide_1
  CLASS CORE ;
  SIZE 4.600 BY 2.720 ;
END exs_hd__wide_1
