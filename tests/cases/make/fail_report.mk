# fail_report.mk -- a rule that writes its report and then fails, for
# tests/make.test: with the top Makefile's .DELETE_ON_ERROR the report must
# be gone after the failure.  GCG_FAIL_REPORT is the report's path.
.PHONY: fail_report
fail_report: $(GCG_FAIL_REPORT)
$(GCG_FAIL_REPORT):
	@mkdir -p $(dir $@)
	echo "result pass" > $@
	false
