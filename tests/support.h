#pragma once

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include <gtest/gtest.h>

#include "error.h"
#include "kit/kit.h"
#include "measure/config.h"

namespace cuvol::testing {

class ScratchFolder {
public:
    explicit ScratchFolder(const std::string& prefix = "cuvol")
    {
        std::string pattern = (std::filesystem::temp_directory_path() / (prefix + "-XXXXXX")).string();
        if (!mkdtemp(pattern.data()))
            throw std::runtime_error("mkdtemp failed");
        path_ = pattern;
    }
    ~ScratchFolder() { std::filesystem::remove_all(path_); }
    ScratchFolder(const ScratchFolder&) = delete;
    ScratchFolder& operator=(const ScratchFolder&) = delete;

    const std::filesystem::path& path() const { return path_; }

private:
    std::filesystem::path path_;
};

inline std::string slurp(const std::filesystem::path& path)
{
    std::ifstream file(path, std::ios::binary);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

inline void spill(const std::filesystem::path& path, const std::string& text)
{
    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    file << text;
}

// message of the thrown error
template <typename Body>
std::string error_of(Body body)
{
    try {
        body();
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no cuvol::Error thrown";
    return "";
}

inline std::string number(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

// the kit, corner and step of the CI configuration, run in the given build folder
inline measure::Setup ci_setup(const std::filesystem::path& build)
{
    measure::Config config = measure::read_config(std::filesystem::path(CUVOL_SOURCE_DIR) / "config" / "ci.toml");
    measure::Setup setup;
    setup.location = kit::Location::from_environment();
    setup.kit = config.kit;
    setup.corner = config.corner;
    setup.root = CUVOL_SOURCE_DIR;
    setup.build = build;
    setup.max_step = config.settled_max_step;
    return setup;
}

inline bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

}
