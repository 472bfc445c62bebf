// Minimal test harness for the C++ unit tests
#pragma once

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

namespace check {

struct Case {
    std::string name;
    std::function<void()> body;
};

inline std::vector<Case>& cases() {
    static std::vector<Case> all;
    return all;
}

inline int& failures() {
    static int count = 0;
    return count;
}

struct Register {
    Register(const char* name, std::function<void()> body) { cases().push_back({name, body}); }
};

inline void fail(const char* file, int line, const std::string& what) {
    std::fprintf(stderr, "%s:%d: %s\n", file, line, what.c_str());
    ++failures();
}

inline int run_all() {
    int failed_cases = 0;
    for (auto& one : cases()) {
        int before = failures();
        try {
            one.body();
        } catch (const std::exception& error) {
            std::fprintf(stderr, "%s: unexpected exception: %s\n", one.name.c_str(), error.what());
            ++failures();
        }
        bool ok = failures() == before;
        failed_cases += !ok;
        std::printf("%s %s\n", ok ? "ok  " : "FAIL", one.name.c_str());
    }
    std::printf("%zu passed, %d failed\n", cases().size() - failed_cases, failed_cases);
    return failed_cases ? 1 : 0;
}

}  // namespace check

#define CHECK_JOIN2(a, b) a##b
#define CHECK_JOIN(a, b) CHECK_JOIN2(a, b)
#define TEST_CASE(name) \
    static void CHECK_JOIN(test_, __LINE__)(); \
    static check::Register CHECK_JOIN(reg_, __LINE__)(name, CHECK_JOIN(test_, __LINE__)); \
    static void CHECK_JOIN(test_, __LINE__)()

#define CHECK(cond) \
    do { if (!(cond)) check::fail(__FILE__, __LINE__, "CHECK(" #cond ")"); } while (0)

#define CHECK_NEAR(a, b, tol) \
    do { double va_ = (a), vb_ = (b); \
         if (!(std::fabs(va_ - vb_) <= (tol))) \
             check::fail(__FILE__, __LINE__, std::string(#a " = ") + std::to_string(va_) + \
                         ", expected " + std::to_string(vb_) + " +- " + std::to_string(tol)); } while (0)

#define CHECK_THROWS(expr) \
    do { bool threw_ = false; try { expr; } catch (const std::exception&) { threw_ = true; } \
         if (!threw_) check::fail(__FILE__, __LINE__, "expected an exception from " #expr); } while (0)

#define TEST_MAIN() int main() { return check::run_all(); }
