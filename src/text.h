#pragma once

#include <cstdio>
#include <string>

namespace cuvol {

inline std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

}
