# Passes when COMMAND exits non-zero, prints no figure and says why on stderr
execute_process(COMMAND ${COMMAND} ${ARGS}
                RESULT_VARIABLE result OUTPUT_VARIABLE output ERROR_VARIABLE error)
message("exit ${result}, stderr: ${error}")
if(result EQUAL 0)
  message(FATAL_ERROR "exited 0")
endif()
if(NOT output STREQUAL "")
  message(FATAL_ERROR "printed figures: ${output}")
endif()
if(error STREQUAL "")
  message(FATAL_ERROR "no message on stderr")
endif()
